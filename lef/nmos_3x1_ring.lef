# nmos_3x1_ring: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO nmos_3x1_ring 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 11 BY 10.71 ;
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
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.35 1.37 9.65 1.63 ; 
                RECT 1.35 1.35 1.61 9.39 ; 
                RECT 9.39 1.35 9.65 9.39 ; 
                RECT 0.42 0.42 10.58 0.68 ; 
                RECT 10.32 0.42 10.58 10.29 ; 
                RECT 0.42 10.03 10.58 10.29 ; 
                RECT 0.42 0.42 0.68 10.29 ; 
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
            RECT 6.93 4.03 8.99 4.23 ; 
            RECT 6.93 2.43 8.99 2.63 ; 
            RECT 6.93 1.97 8.99 2.23 ; 
            RECT 8.99 4.03 9.65 4.23 ; 
            RECT 8.99 2.43 9.65 2.63 ; 
            RECT 8.99 1.97 9.65 2.23 ; 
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
            RECT 6.93 6.61 8.99 6.81 ; 
            RECT 6.93 5.01 8.99 5.21 ; 
            RECT 6.93 4.55 8.99 4.81 ; 
            RECT 8.99 6.61 9.65 6.81 ; 
            RECT 8.99 5.01 9.65 5.21 ; 
            RECT 8.99 4.55 9.65 4.81 ; 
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
            RECT 6.93 9.19 8.99 9.39 ; 
            RECT 6.93 7.59 8.99 7.79 ; 
            RECT 6.93 7.13 8.99 7.39 ; 
            RECT 8.99 9.19 9.65 9.39 ; 
            RECT 8.99 7.59 9.65 7.79 ; 
            RECT 8.99 7.13 9.65 7.39 ; 
            RECT 0.42 1.37 1.61 1.63 ; 
            RECT 9.39 1.37 10.58 1.63 ; 
            RECT 1.35 0.42 1.61 1.35 ; 
            RECT 1.35 9.39 1.61 10.29 ; 
            RECT 9.39 0.42 9.65 1.35 ; 
            RECT 9.39 9.39 9.65 10.29 ; 
    END 
END nmos_3x1_ring 
END LIBRARY 

