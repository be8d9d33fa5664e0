# nmos_2x3_ring: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO nmos_2x3_ring 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 15.92 BY 8.13 ;
    PIN D_0_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.47 4.03 6.53 4.23 ; 
        END 
    END D_0_0 
    PIN G_0_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.47 1.97 6.53 2.23 ; 
        END 
    END G_0_0 
    PIN S_0_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.47 2.43 6.53 2.63 ; 
        END 
    END S_0_0 
    PIN D_0_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.93 4.03 8.99 4.23 ; 
        END 
    END D_0_1 
    PIN G_0_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.93 1.97 8.99 2.23 ; 
        END 
    END G_0_1 
    PIN S_0_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.93 2.43 8.99 2.63 ; 
        END 
    END S_0_1 
    PIN D_0_2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 9.39 4.03 11.45 4.23 ; 
        END 
    END D_0_2 
    PIN G_0_2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 9.39 1.97 11.45 2.23 ; 
        END 
    END G_0_2 
    PIN S_0_2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 9.39 2.43 11.45 2.63 ; 
        END 
    END S_0_2 
    PIN D_1_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.47 6.61 6.53 6.81 ; 
        END 
    END D_1_0 
    PIN G_1_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.47 4.55 6.53 4.81 ; 
        END 
    END G_1_0 
    PIN S_1_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.47 5.01 6.53 5.21 ; 
        END 
    END S_1_0 
    PIN D_1_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.93 6.61 8.99 6.81 ; 
        END 
    END D_1_1 
    PIN G_1_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.93 4.55 8.99 4.81 ; 
        END 
    END G_1_1 
    PIN S_1_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.93 5.01 8.99 5.21 ; 
        END 
    END S_1_1 
    PIN D_1_2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 9.39 6.61 11.45 6.81 ; 
        END 
    END D_1_2 
    PIN G_1_2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 9.39 4.55 11.45 4.81 ; 
        END 
    END G_1_2 
    PIN S_1_2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 9.39 5.01 11.45 5.21 ; 
        END 
    END S_1_2 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.35 1.37 14.57 1.63 ; 
                RECT 1.35 1.35 1.61 6.81 ; 
                RECT 14.31 1.35 14.57 6.81 ; 
                RECT 0.42 0.42 15.5 0.68 ; 
                RECT 15.24 0.42 15.5 7.71 ; 
                RECT 0.42 7.45 15.5 7.71 ; 
                RECT 0.42 0.42 0.68 7.71 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 2.08 2.63 2.24 3.8 ; 
            RECT 2.96 2.86 3.12 4.03 ; 
            RECT 3.84 2.63 4 3.8 ; 
            RECT 2.01 4.03 4.07 4.23 ; 
            RECT 2.01 2.43 4.07 2.63 ; 
            RECT 2.01 1.97 4.07 2.23 ; 
            RECT 1.35 4.03 2.01 4.23 ; 
            RECT 1.35 2.43 2.01 2.63 ; 
            RECT 1.35 1.97 2.01 2.23 ; 
            RECT 4.54 2.63 4.7 3.8 ; 
            RECT 5.42 2.86 5.58 4.03 ; 
            RECT 6.3 2.63 6.46 3.8 ; 
            RECT 7 2.63 7.16 3.8 ; 
            RECT 7.88 2.86 8.04 4.03 ; 
            RECT 8.76 2.63 8.92 3.8 ; 
            RECT 9.46 2.63 9.62 3.8 ; 
            RECT 10.34 2.86 10.5 4.03 ; 
            RECT 11.22 2.63 11.38 3.8 ; 
            RECT 11.92 2.63 12.08 3.8 ; 
            RECT 12.8 2.86 12.96 4.03 ; 
            RECT 13.68 2.63 13.84 3.8 ; 
            RECT 11.85 4.03 13.91 4.23 ; 
            RECT 11.85 2.43 13.91 2.63 ; 
            RECT 11.85 1.97 13.91 2.23 ; 
            RECT 13.91 4.03 14.57 4.23 ; 
            RECT 13.91 2.43 14.57 2.63 ; 
            RECT 13.91 1.97 14.57 2.23 ; 
            RECT 2.08 5.21 2.24 6.38 ; 
            RECT 2.96 5.44 3.12 6.61 ; 
            RECT 3.84 5.21 4 6.38 ; 
            RECT 2.01 6.61 4.07 6.81 ; 
            RECT 2.01 5.01 4.07 5.21 ; 
            RECT 2.01 4.55 4.07 4.81 ; 
            RECT 1.35 6.61 2.01 6.81 ; 
            RECT 1.35 5.01 2.01 5.21 ; 
            RECT 1.35 4.55 2.01 4.81 ; 
            RECT 4.54 5.21 4.7 6.38 ; 
            RECT 5.42 5.44 5.58 6.61 ; 
            RECT 6.3 5.21 6.46 6.38 ; 
            RECT 7 5.21 7.16 6.38 ; 
            RECT 7.88 5.44 8.04 6.61 ; 
            RECT 8.76 5.21 8.92 6.38 ; 
            RECT 9.46 5.21 9.62 6.38 ; 
            RECT 10.34 5.44 10.5 6.61 ; 
            RECT 11.22 5.21 11.38 6.38 ; 
            RECT 11.92 5.21 12.08 6.38 ; 
            RECT 12.8 5.44 12.96 6.61 ; 
            RECT 13.68 5.21 13.84 6.38 ; 
            RECT 11.85 6.61 13.91 6.81 ; 
            RECT 11.85 5.01 13.91 5.21 ; 
            RECT 11.85 4.55 13.91 4.81 ; 
            RECT 13.91 6.61 14.57 6.81 ; 
            RECT 13.91 5.01 14.57 5.21 ; 
            RECT 13.91 4.55 14.57 4.81 ; 
            RECT 0.42 1.37 1.61 1.63 ; 
            RECT 14.31 1.37 15.5 1.63 ; 
            RECT 1.35 0.42 1.61 1.35 ; 
            RECT 1.35 6.81 1.61 7.71 ; 
            RECT 14.31 0.42 14.57 1.35 ; 
            RECT 14.31 6.81 14.57 7.71 ; 
    END 
END nmos_2x3_ring 
END LIBRARY 

