# nmos_3x1: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO nmos_3x1 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 9.1 BY 8.44 ;
    PIN D_0_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.52 3.08 5.58 3.28 ; 
        END 
    END D_0_0 
    PIN G_0_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.52 1.02 5.58 1.28 ; 
        END 
    END G_0_0 
    PIN S_0_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.52 1.48 5.58 1.68 ; 
        END 
    END S_0_0 
    PIN D_1_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.52 5.66 5.58 5.86 ; 
        END 
    END D_1_0 
    PIN G_1_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.52 3.6 5.58 3.86 ; 
        END 
    END G_1_0 
    PIN S_1_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.52 4.06 5.58 4.26 ; 
        END 
    END S_1_0 
    PIN D_2_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.52 8.24 5.58 8.44 ; 
        END 
    END D_2_0 
    PIN G_2_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.52 6.18 5.58 6.44 ; 
        END 
    END G_2_0 
    PIN S_2_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.52 6.64 5.58 6.84 ; 
        END 
    END S_2_0 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.4 0.42 8.7 0.68 ; 
                RECT 0.4 0.4 0.66 8.44 ; 
                RECT 8.44 0.4 8.7 8.44 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 1.13 1.68 1.29 2.85 ; 
            RECT 2.01 1.91 2.17 3.08 ; 
            RECT 2.89 1.68 3.05 2.85 ; 
            RECT 1.06 3.08 3.12 3.28 ; 
            RECT 1.06 1.48 3.12 1.68 ; 
            RECT 1.06 1.02 3.12 1.28 ; 
            RECT 0.4 3.08 1.06 3.28 ; 
            RECT 0.4 1.48 1.06 1.68 ; 
            RECT 0.4 1.02 1.06 1.28 ; 
            RECT 3.59 1.68 3.75 2.85 ; 
            RECT 4.47 1.91 4.63 3.08 ; 
            RECT 5.35 1.68 5.51 2.85 ; 
            RECT 6.05 1.68 6.21 2.85 ; 
            RECT 6.93 1.91 7.09 3.08 ; 
            RECT 7.81 1.68 7.97 2.85 ; 
            RECT 5.98 3.08 8.04 3.28 ; 
            RECT 5.98 1.48 8.04 1.68 ; 
            RECT 5.98 1.02 8.04 1.28 ; 
            RECT 8.04 3.08 8.7 3.28 ; 
            RECT 8.04 1.48 8.7 1.68 ; 
            RECT 8.04 1.02 8.7 1.28 ; 
            RECT 1.13 4.26 1.29 5.43 ; 
            RECT 2.01 4.49 2.17 5.66 ; 
            RECT 2.89 4.26 3.05 5.43 ; 
            RECT 1.06 5.66 3.12 5.86 ; 
            RECT 1.06 4.06 3.12 4.26 ; 
            RECT 1.06 3.6 3.12 3.86 ; 
            RECT 0.4 5.66 1.06 5.86 ; 
            RECT 0.4 4.06 1.06 4.26 ; 
            RECT 0.4 3.6 1.06 3.86 ; 
            RECT 3.59 4.26 3.75 5.43 ; 
            RECT 4.47 4.49 4.63 5.66 ; 
            RECT 5.35 4.26 5.51 5.43 ; 
            RECT 6.05 4.26 6.21 5.43 ; 
            RECT 6.93 4.49 7.09 5.66 ; 
            RECT 7.81 4.26 7.97 5.43 ; 
            RECT 5.98 5.66 8.04 5.86 ; 
            RECT 5.98 4.06 8.04 4.26 ; 
            RECT 5.98 3.6 8.04 3.86 ; 
            RECT 8.04 5.66 8.7 5.86 ; 
            RECT 8.04 4.06 8.7 4.26 ; 
            RECT 8.04 3.6 8.7 3.86 ; 
            RECT 1.13 6.84 1.29 8.01 ; 
            RECT 2.01 7.07 2.17 8.24 ; 
            RECT 2.89 6.84 3.05 8.01 ; 
            RECT 1.06 8.24 3.12 8.44 ; 
            RECT 1.06 6.64 3.12 6.84 ; 
            RECT 1.06 6.18 3.12 6.44 ; 
            RECT 0.4 8.24 1.06 8.44 ; 
            RECT 0.4 6.64 1.06 6.84 ; 
            RECT 0.4 6.18 1.06 6.44 ; 
            RECT 3.59 6.84 3.75 8.01 ; 
            RECT 4.47 7.07 4.63 8.24 ; 
            RECT 5.35 6.84 5.51 8.01 ; 
            RECT 6.05 6.84 6.21 8.01 ; 
            RECT 6.93 7.07 7.09 8.24 ; 
            RECT 7.81 6.84 7.97 8.01 ; 
            RECT 5.98 8.24 8.04 8.44 ; 
            RECT 5.98 6.64 8.04 6.84 ; 
            RECT 5.98 6.18 8.04 6.44 ; 
            RECT 8.04 8.24 8.7 8.44 ; 
            RECT 8.04 6.64 8.7 6.84 ; 
            RECT 8.04 6.18 8.7 6.44 ; 
    END 
END nmos_3x1 
END LIBRARY 

