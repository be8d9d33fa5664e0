# pmos_1x1_ring: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO pmos_1x1_ring 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 10.56 BY 5.14 ;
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
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.13 1.15 9.43 1.41 ; 
                RECT 1.13 1.13 1.39 4.01 ; 
                RECT 9.17 1.13 9.43 4.01 ; 
                RECT 0.64 0.64 9.92 0.9 ; 
                RECT 9.66 0.64 9.92 4.5 ; 
                RECT 0.64 4.24 9.92 4.5 ; 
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
            RECT 6.71 3.81 8.77 4.01 ; 
            RECT 6.71 2.21 8.77 2.41 ; 
            RECT 6.71 1.75 8.77 2.01 ; 
            RECT 8.77 3.81 9.43 4.01 ; 
            RECT 8.77 2.21 9.43 2.41 ; 
            RECT 8.77 1.75 9.43 2.01 ; 
            RECT 0.64 1.15 1.39 1.41 ; 
            RECT 9.17 1.15 9.92 1.41 ; 
            RECT 1.13 0.64 1.39 1.13 ; 
            RECT 1.13 4.01 1.39 4.5 ; 
            RECT 9.17 0.64 9.43 1.13 ; 
            RECT 9.17 4.01 9.43 4.5 ; 
    END 
END pmos_1x1_ring 
END LIBRARY 

