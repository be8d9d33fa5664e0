# pmos_4x2_ring: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO pmos_4x2_ring 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 13.02 BY 12.88 ;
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
    PIN D_2_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.25 8.97 6.31 9.17 ; 
        END 
    END D_2_0 
    PIN G_2_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.25 6.91 6.31 7.17 ; 
        END 
    END G_2_0 
    PIN S_2_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.25 7.37 6.31 7.57 ; 
        END 
    END S_2_0 
    PIN D_2_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.71 8.97 8.77 9.17 ; 
        END 
    END D_2_1 
    PIN G_2_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.71 6.91 8.77 7.17 ; 
        END 
    END G_2_1 
    PIN S_2_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.71 7.37 8.77 7.57 ; 
        END 
    END S_2_1 
    PIN D_3_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.25 11.55 6.31 11.75 ; 
        END 
    END D_3_0 
    PIN G_3_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.25 9.49 6.31 9.75 ; 
        END 
    END G_3_0 
    PIN S_3_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.25 9.95 6.31 10.15 ; 
        END 
    END S_3_0 
    PIN D_3_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.71 11.55 8.77 11.75 ; 
        END 
    END D_3_1 
    PIN G_3_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.71 9.49 8.77 9.75 ; 
        END 
    END G_3_1 
    PIN S_3_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.71 9.95 8.77 10.15 ; 
        END 
    END S_3_1 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.13 1.15 11.89 1.41 ; 
                RECT 1.13 1.13 1.39 11.75 ; 
                RECT 11.63 1.13 11.89 11.75 ; 
                RECT 0.64 0.64 12.38 0.9 ; 
                RECT 12.12 0.64 12.38 12.24 ; 
                RECT 0.64 11.98 12.38 12.24 ; 
                RECT 0.64 0.64 0.9 12.24 ; 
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
            RECT 1.86 7.57 2.02 8.74 ; 
            RECT 2.74 7.8 2.9 8.97 ; 
            RECT 3.62 7.57 3.78 8.74 ; 
            RECT 1.79 8.97 3.85 9.17 ; 
            RECT 1.79 7.37 3.85 7.57 ; 
            RECT 1.79 6.91 3.85 7.17 ; 
            RECT 1.13 8.97 1.79 9.17 ; 
            RECT 1.13 7.37 1.79 7.57 ; 
            RECT 1.13 6.91 1.79 7.17 ; 
            RECT 4.32 7.57 4.48 8.74 ; 
            RECT 5.2 7.8 5.36 8.97 ; 
            RECT 6.08 7.57 6.24 8.74 ; 
            RECT 6.78 7.57 6.94 8.74 ; 
            RECT 7.66 7.8 7.82 8.97 ; 
            RECT 8.54 7.57 8.7 8.74 ; 
            RECT 9.24 7.57 9.4 8.74 ; 
            RECT 10.12 7.8 10.28 8.97 ; 
            RECT 11 7.57 11.16 8.74 ; 
            RECT 9.17 8.97 11.23 9.17 ; 
            RECT 9.17 7.37 11.23 7.57 ; 
            RECT 9.17 6.91 11.23 7.17 ; 
            RECT 11.23 8.97 11.89 9.17 ; 
            RECT 11.23 7.37 11.89 7.57 ; 
            RECT 11.23 6.91 11.89 7.17 ; 
            RECT 1.86 10.15 2.02 11.32 ; 
            RECT 2.74 10.38 2.9 11.55 ; 
            RECT 3.62 10.15 3.78 11.32 ; 
            RECT 1.79 11.55 3.85 11.75 ; 
            RECT 1.79 9.95 3.85 10.15 ; 
            RECT 1.79 9.49 3.85 9.75 ; 
            RECT 1.13 11.55 1.79 11.75 ; 
            RECT 1.13 9.95 1.79 10.15 ; 
            RECT 1.13 9.49 1.79 9.75 ; 
            RECT 4.32 10.15 4.48 11.32 ; 
            RECT 5.2 10.38 5.36 11.55 ; 
            RECT 6.08 10.15 6.24 11.32 ; 
            RECT 6.78 10.15 6.94 11.32 ; 
            RECT 7.66 10.38 7.82 11.55 ; 
            RECT 8.54 10.15 8.7 11.32 ; 
            RECT 9.24 10.15 9.4 11.32 ; 
            RECT 10.12 10.38 10.28 11.55 ; 
            RECT 11 10.15 11.16 11.32 ; 
            RECT 9.17 11.55 11.23 11.75 ; 
            RECT 9.17 9.95 11.23 10.15 ; 
            RECT 9.17 9.49 11.23 9.75 ; 
            RECT 11.23 11.55 11.89 11.75 ; 
            RECT 11.23 9.95 11.89 10.15 ; 
            RECT 11.23 9.49 11.89 9.75 ; 
            RECT 0.64 1.15 1.39 1.41 ; 
            RECT 11.63 1.15 12.38 1.41 ; 
            RECT 1.13 0.64 1.39 1.13 ; 
            RECT 1.13 11.75 1.39 12.24 ; 
            RECT 11.63 0.64 11.89 1.13 ; 
            RECT 11.63 11.75 11.89 12.24 ; 
    END 
END pmos_4x2_ring 
END LIBRARY 

