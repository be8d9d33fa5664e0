# pmos_1x4_ring: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO pmos_1x4_ring 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 17.94 BY 5.14 ;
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
    PIN D_0_2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 9.17 3.81 11.23 4.01 ; 
        END 
    END D_0_2 
    PIN G_0_2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 9.17 1.75 11.23 2.01 ; 
        END 
    END G_0_2 
    PIN S_0_2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 9.17 2.21 11.23 2.41 ; 
        END 
    END S_0_2 
    PIN D_0_3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.63 3.81 13.69 4.01 ; 
        END 
    END D_0_3 
    PIN G_0_3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.63 1.75 13.69 2.01 ; 
        END 
    END G_0_3 
    PIN S_0_3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.63 2.21 13.69 2.41 ; 
        END 
    END S_0_3 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.13 1.15 16.81 1.41 ; 
                RECT 1.13 1.13 1.39 4.01 ; 
                RECT 16.55 1.13 16.81 4.01 ; 
                RECT 0.64 0.64 17.3 0.9 ; 
                RECT 17.04 0.64 17.3 4.5 ; 
                RECT 0.64 4.24 17.3 4.5 ; 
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
            RECT 11.7 2.41 11.86 3.58 ; 
            RECT 12.58 2.64 12.74 3.81 ; 
            RECT 13.46 2.41 13.62 3.58 ; 
            RECT 14.16 2.41 14.32 3.58 ; 
            RECT 15.04 2.64 15.2 3.81 ; 
            RECT 15.92 2.41 16.08 3.58 ; 
            RECT 14.09 3.81 16.15 4.01 ; 
            RECT 14.09 2.21 16.15 2.41 ; 
            RECT 14.09 1.75 16.15 2.01 ; 
            RECT 16.15 3.81 16.81 4.01 ; 
            RECT 16.15 2.21 16.81 2.41 ; 
            RECT 16.15 1.75 16.81 2.01 ; 
            RECT 0.64 1.15 1.39 1.41 ; 
            RECT 16.55 1.15 17.3 1.41 ; 
            RECT 1.13 0.64 1.39 1.13 ; 
            RECT 1.13 4.01 1.39 4.5 ; 
            RECT 16.55 0.64 16.81 1.13 ; 
            RECT 16.55 4.01 16.81 4.5 ; 
    END 
END pmos_1x4_ring 
END LIBRARY 

