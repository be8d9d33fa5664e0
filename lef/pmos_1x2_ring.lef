# pmos_1x2_ring: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO pmos_1x2_ring 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 13.02 BY 5.14 ;
    PIN D_0_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.25 3.81 6.31 4.01 ; 
        END 
    END D_0_0 
    PIN G_0_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.25 1.75 6.31 2.01 ; 
        END 
    END G_0_0 
    PIN S_0_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.25 2.21 6.31 2.41 ; 
        END 
    END S_0_0 
    PIN D_0_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.71 3.81 8.77 4.01 ; 
        END 
    END D_0_1 
    PIN G_0_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.71 1.75 8.77 2.01 ; 
        END 
    END G_0_1 
    PIN S_0_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.71 2.21 8.77 2.41 ; 
        END 
    END S_0_1 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.13 1.15 11.89 1.41 ; 
                RECT 1.13 1.13 1.39 4.01 ; 
                RECT 11.63 1.13 11.89 4.01 ; 
                RECT 0.64 0.64 12.38 0.9 ; 
                RECT 12.12 0.64 12.38 4.5 ; 
                RECT 0.64 4.24 12.38 4.5 ; 
                RECT 0.64 0.64 0.9 4.5 ; 
        END 
    END VDD 
    OBS 
        LAYER Metal1 ;
            RECT 1.86 2.41 2.02 3.58 ; 
            RECT 2.74 2.64 2.9 3.81 ; 
            RECT 3.62 2.41 3.78 3.58 ; 
            RECT 1.79 3.81 3.85 4.01 ; 
            RECT 1.79 2.21 3.85 2.41 ; 
            RECT 1.79 1.75 3.85 2.01 ; 
            RECT 1.13 3.81 1.79 4.01 ; 
            RECT 1.13 2.21 1.79 2.41 ; 
            RECT 1.13 1.75 1.79 2.01 ; 
            RECT 4.32 2.41 4.48 3.58 ; 
            RECT 5.2 2.64 5.36 3.81 ; 
            RECT 6.08 2.41 6.24 3.58 ; 
            RECT 6.78 2.41 6.94 3.58 ; 
            RECT 7.66 2.64 7.82 3.81 ; 
            RECT 8.54 2.41 8.7 3.58 ; 
            RECT 9.24 2.41 9.4 3.58 ; 
            RECT 10.12 2.64 10.28 3.81 ; 
            RECT 11 2.41 11.16 3.58 ; 
            RECT 9.17 3.81 11.23 4.01 ; 
            RECT 9.17 2.21 11.23 2.41 ; 
            RECT 9.17 1.75 11.23 2.01 ; 
            RECT 11.23 3.81 11.89 4.01 ; 
            RECT 11.23 2.21 11.89 2.41 ; 
            RECT 11.23 1.75 11.89 2.01 ; 
            RECT 0.64 1.15 1.39 1.41 ; 
            RECT 11.63 1.15 12.38 1.41 ; 
            RECT 1.13 0.64 1.39 1.13 ; 
            RECT 1.13 4.01 1.39 4.5 ; 
            RECT 11.63 0.64 11.89 1.13 ; 
            RECT 11.63 4.01 11.89 4.5 ; 
    END 
END pmos_1x2_ring 
END LIBRARY 

