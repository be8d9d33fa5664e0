# pmos_3x3_ring: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO pmos_3x3_ring 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 15.48 BY 10.3 ;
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
    PIN D_1_2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 9.17 6.39 11.23 6.59 ; 
        END 
    END D_1_2 
    PIN G_1_2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 9.17 4.33 11.23 4.59 ; 
        END 
    END G_1_2 
    PIN S_1_2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 9.17 4.79 11.23 4.99 ; 
        END 
    END S_1_2 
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
    PIN D_2_2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 9.17 8.97 11.23 9.17 ; 
        END 
    END D_2_2 
    PIN G_2_2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 9.17 6.91 11.23 7.17 ; 
        END 
    END G_2_2 
    PIN S_2_2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 9.17 7.37 11.23 7.57 ; 
        END 
    END S_2_2 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.13 1.15 14.35 1.41 ; 
                RECT 1.13 1.13 1.39 9.17 ; 
                RECT 14.09 1.13 14.35 9.17 ; 
                RECT 0.64 0.64 14.84 0.9 ; 
                RECT 14.58 0.64 14.84 9.66 ; 
                RECT 0.64 9.4 14.84 9.66 ; 
                RECT 0.64 0.64 0.9 9.66 ; 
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
            RECT 11.63 3.81 13.69 4.01 ; 
            RECT 11.63 2.21 13.69 2.41 ; 
            RECT 11.63 1.75 13.69 2.01 ; 
            RECT 13.69 3.81 14.35 4.01 ; 
            RECT 13.69 2.21 14.35 2.41 ; 
            RECT 13.69 1.75 14.35 2.01 ; 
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
            RECT 11.7 4.99 11.86 6.16 ; 
            RECT 12.58 5.22 12.74 6.39 ; 
            RECT 13.46 4.99 13.62 6.16 ; 
            RECT 11.63 6.39 13.69 6.59 ; 
            RECT 11.63 4.79 13.69 4.99 ; 
            RECT 11.63 4.33 13.69 4.59 ; 
            RECT 13.69 6.39 14.35 6.59 ; 
            RECT 13.69 4.79 14.35 4.99 ; 
            RECT 13.69 4.33 14.35 4.59 ; 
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
            RECT 11.7 7.57 11.86 8.74 ; 
            RECT 12.58 7.8 12.74 8.97 ; 
            RECT 13.46 7.57 13.62 8.74 ; 
            RECT 11.63 8.97 13.69 9.17 ; 
            RECT 11.63 7.37 13.69 7.57 ; 
            RECT 11.63 6.91 13.69 7.17 ; 
            RECT 13.69 8.97 14.35 9.17 ; 
            RECT 13.69 7.37 14.35 7.57 ; 
            RECT 13.69 6.91 14.35 7.17 ; 
            RECT 0.64 1.15 1.39 1.41 ; 
            RECT 14.09 1.15 14.84 1.41 ; 
            RECT 1.13 0.64 1.39 1.13 ; 
            RECT 1.13 9.17 1.39 9.66 ; 
            RECT 14.09 0.64 14.35 1.13 ; 
            RECT 14.09 9.17 14.35 9.66 ; 
    END 
END pmos_3x3_ring 
END LIBRARY 

