# nmos_4x2_ring: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO nmos_4x2_ring 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 13.46 BY 13.29 ;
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
    PIN D_2_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.47 9.19 6.53 9.39 ; 
        END 
    END D_2_0 
    PIN G_2_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.47 7.13 6.53 7.39 ; 
        END 
    END G_2_0 
    PIN S_2_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.47 7.59 6.53 7.79 ; 
        END 
    END S_2_0 
    PIN D_2_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.93 9.19 8.99 9.39 ; 
        END 
    END D_2_1 
    PIN G_2_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.93 7.13 8.99 7.39 ; 
        END 
    END G_2_1 
    PIN S_2_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.93 7.59 8.99 7.79 ; 
        END 
    END S_2_1 
    PIN D_3_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.47 11.77 6.53 11.97 ; 
        END 
    END D_3_0 
    PIN G_3_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.47 9.71 6.53 9.97 ; 
        END 
    END G_3_0 
    PIN S_3_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.47 10.17 6.53 10.37 ; 
        END 
    END S_3_0 
    PIN D_3_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.93 11.77 8.99 11.97 ; 
        END 
    END D_3_1 
    PIN G_3_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.93 9.71 8.99 9.97 ; 
        END 
    END G_3_1 
    PIN S_3_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.93 10.17 8.99 10.37 ; 
        END 
    END S_3_1 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.35 1.37 12.11 1.63 ; 
                RECT 1.35 1.35 1.61 11.97 ; 
                RECT 11.85 1.35 12.11 11.97 ; 
                RECT 0.42 0.42 13.04 0.68 ; 
                RECT 12.78 0.42 13.04 12.87 ; 
                RECT 0.42 12.61 13.04 12.87 ; 
                RECT 0.42 0.42 0.68 12.87 ; 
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
            RECT 9.39 4.03 11.45 4.23 ; 
            RECT 9.39 2.43 11.45 2.63 ; 
            RECT 9.39 1.97 11.45 2.23 ; 
            RECT 11.45 4.03 12.11 4.23 ; 
            RECT 11.45 2.43 12.11 2.63 ; 
            RECT 11.45 1.97 12.11 2.23 ; 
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
            RECT 9.39 6.61 11.45 6.81 ; 
            RECT 9.39 5.01 11.45 5.21 ; 
            RECT 9.39 4.55 11.45 4.81 ; 
            RECT 11.45 6.61 12.11 6.81 ; 
            RECT 11.45 5.01 12.11 5.21 ; 
            RECT 11.45 4.55 12.11 4.81 ; 
            RECT 2.08 7.79 2.24 8.96 ; 
            RECT 2.96 8.02 3.12 9.19 ; 
            RECT 3.84 7.79 4 8.96 ; 
            RECT 2.01 9.19 4.07 9.39 ; 
            RECT 2.01 7.59 4.07 7.79 ; 
            RECT 2.01 7.13 4.07 7.39 ; 
            RECT 1.35 9.19 2.01 9.39 ; 
            RECT 1.35 7.59 2.01 7.79 ; 
            RECT 1.35 7.13 2.01 7.39 ; 
            RECT 4.54 7.79 4.7 8.96 ; 
            RECT 5.42 8.02 5.58 9.19 ; 
            RECT 6.3 7.79 6.46 8.96 ; 
            RECT 7 7.79 7.16 8.96 ; 
            RECT 7.88 8.02 8.04 9.19 ; 
            RECT 8.76 7.79 8.92 8.96 ; 
            RECT 9.46 7.79 9.62 8.96 ; 
            RECT 10.34 8.02 10.5 9.19 ; 
            RECT 11.22 7.79 11.38 8.96 ; 
            RECT 9.39 9.19 11.45 9.39 ; 
            RECT 9.39 7.59 11.45 7.79 ; 
            RECT 9.39 7.13 11.45 7.39 ; 
            RECT 11.45 9.19 12.11 9.39 ; 
            RECT 11.45 7.59 12.11 7.79 ; 
            RECT 11.45 7.13 12.11 7.39 ; 
            RECT 2.08 10.37 2.24 11.54 ; 
            RECT 2.96 10.6 3.12 11.77 ; 
            RECT 3.84 10.37 4 11.54 ; 
            RECT 2.01 11.77 4.07 11.97 ; 
            RECT 2.01 10.17 4.07 10.37 ; 
            RECT 2.01 9.71 4.07 9.97 ; 
            RECT 1.35 11.77 2.01 11.97 ; 
            RECT 1.35 10.17 2.01 10.37 ; 
            RECT 1.35 9.71 2.01 9.97 ; 
            RECT 4.54 10.37 4.7 11.54 ; 
            RECT 5.42 10.6 5.58 11.77 ; 
            RECT 6.3 10.37 6.46 11.54 ; 
            RECT 7 10.37 7.16 11.54 ; 
            RECT 7.88 10.6 8.04 11.77 ; 
            RECT 8.76 10.37 8.92 11.54 ; 
            RECT 9.46 10.37 9.62 11.54 ; 
            RECT 10.34 10.6 10.5 11.77 ; 
            RECT 11.22 10.37 11.38 11.54 ; 
            RECT 9.39 11.77 11.45 11.97 ; 
            RECT 9.39 10.17 11.45 10.37 ; 
            RECT 9.39 9.71 11.45 9.97 ; 
            RECT 11.45 11.77 12.11 11.97 ; 
            RECT 11.45 10.17 12.11 10.37 ; 
            RECT 11.45 9.71 12.11 9.97 ; 
            RECT 0.42 1.37 1.61 1.63 ; 
            RECT 11.85 1.37 13.04 1.63 ; 
            RECT 1.35 0.42 1.61 1.35 ; 
            RECT 1.35 11.97 1.61 12.87 ; 
            RECT 11.85 0.42 12.11 1.35 ; 
            RECT 11.85 11.97 12.11 12.87 ; 
    END 
END nmos_4x2_ring 
END LIBRARY 

