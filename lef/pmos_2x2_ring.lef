# pmos_2x2_ring: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO pmos_2x2_ring 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 13.02 BY 7.72 ;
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
    PIN D_1_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.25 6.39 6.31 6.59 ; 
        END 
    END D_1_0 
    PIN G_1_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.25 4.33 6.31 4.59 ; 
        END 
    END G_1_0 
    PIN S_1_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.25 4.79 6.31 4.99 ; 
        END 
    END S_1_0 
    PIN D_1_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.71 6.39 8.77 6.59 ; 
        END 
    END D_1_1 
    PIN G_1_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.71 4.33 8.77 4.59 ; 
        END 
    END G_1_1 
    PIN S_1_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.71 4.79 8.77 4.99 ; 
        END 
    END S_1_1 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.13 1.15 11.89 1.41 ; 
                RECT 1.13 1.13 1.39 6.59 ; 
                RECT 11.63 1.13 11.89 6.59 ; 
                RECT 0.64 0.64 12.38 0.9 ; 
                RECT 12.12 0.64 12.38 7.08 ; 
                RECT 0.64 6.82 12.38 7.08 ; 
                RECT 0.64 0.64 0.9 7.08 ; 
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
            RECT 1.86 4.99 2.02 6.16 ; 
            RECT 2.74 5.22 2.9 6.39 ; 
            RECT 3.62 4.99 3.78 6.16 ; 
            RECT 1.79 6.39 3.85 6.59 ; 
            RECT 1.79 4.79 3.85 4.99 ; 
            RECT 1.79 4.33 3.85 4.59 ; 
            RECT 1.13 6.39 1.79 6.59 ; 
            RECT 1.13 4.79 1.79 4.99 ; 
            RECT 1.13 4.33 1.79 4.59 ; 
            RECT 4.32 4.99 4.48 6.16 ; 
            RECT 5.2 5.22 5.36 6.39 ; 
            RECT 6.08 4.99 6.24 6.16 ; 
            RECT 6.78 4.99 6.94 6.16 ; 
            RECT 7.66 5.22 7.82 6.39 ; 
            RECT 8.54 4.99 8.7 6.16 ; 
            RECT 9.24 4.99 9.4 6.16 ; 
            RECT 10.12 5.22 10.28 6.39 ; 
            RECT 11 4.99 11.16 6.16 ; 
            RECT 9.17 6.39 11.23 6.59 ; 
            RECT 9.17 4.79 11.23 4.99 ; 
            RECT 9.17 4.33 11.23 4.59 ; 
            RECT 11.23 6.39 11.89 6.59 ; 
            RECT 11.23 4.79 11.89 4.99 ; 
            RECT 11.23 4.33 11.89 4.59 ; 
            RECT 0.64 1.15 1.39 1.41 ; 
            RECT 11.63 1.15 12.38 1.41 ; 
            RECT 1.13 0.64 1.39 1.13 ; 
            RECT 1.13 6.59 1.39 7.08 ; 
            RECT 11.63 0.64 11.89 1.13 ; 
            RECT 11.63 6.59 11.89 7.08 ; 
    END 
END pmos_2x2_ring 
END LIBRARY 

