# nmos_1x4_ring: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO nmos_1x4_ring 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 18.38 BY 5.55 ;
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
    PIN D_0_3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.85 4.03 13.91 4.23 ; 
        END 
    END D_0_3 
    PIN G_0_3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.85 1.97 13.91 2.23 ; 
        END 
    END G_0_3 
    PIN S_0_3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.85 2.43 13.91 2.63 ; 
        END 
    END S_0_3 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.35 1.37 17.03 1.63 ; 
                RECT 1.35 1.35 1.61 4.23 ; 
                RECT 16.77 1.35 17.03 4.23 ; 
                RECT 0.42 0.42 17.96 0.68 ; 
                RECT 17.7 0.42 17.96 5.13 ; 
                RECT 0.42 4.87 17.96 5.13 ; 
                RECT 0.42 0.42 0.68 5.13 ; 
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
            RECT 14.38 2.63 14.54 3.8 ; 
            RECT 15.26 2.86 15.42 4.03 ; 
            RECT 16.14 2.63 16.3 3.8 ; 
            RECT 14.31 4.03 16.37 4.23 ; 
            RECT 14.31 2.43 16.37 2.63 ; 
            RECT 14.31 1.97 16.37 2.23 ; 
            RECT 16.37 4.03 17.03 4.23 ; 
            RECT 16.37 2.43 17.03 2.63 ; 
            RECT 16.37 1.97 17.03 2.23 ; 
            RECT 0.42 1.37 1.61 1.63 ; 
            RECT 16.77 1.37 17.96 1.63 ; 
            RECT 1.35 0.42 1.61 1.35 ; 
            RECT 1.35 4.23 1.61 5.13 ; 
            RECT 16.77 0.42 17.03 1.35 ; 
            RECT 16.77 4.23 17.03 5.13 ; 
    END 
END nmos_1x4_ring 
END LIBRARY 

