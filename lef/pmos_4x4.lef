# pmos_4x4: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO pmos_4x4 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 16.92 BY 11.46 ;
    PIN D_0_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.74 3.3 5.8 3.5 ; 
        END 
    END D_0_0 
    PIN G_0_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.74 1.24 5.8 1.5 ; 
        END 
    END G_0_0 
    PIN S_0_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.74 1.7 5.8 1.9 ; 
        END 
    END S_0_0 
    PIN D_0_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.2 3.3 8.26 3.5 ; 
        END 
    END D_0_1 
    PIN G_0_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.2 1.24 8.26 1.5 ; 
        END 
    END G_0_1 
    PIN S_0_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.2 1.7 8.26 1.9 ; 
        END 
    END S_0_1 
    PIN D_0_2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.66 3.3 10.72 3.5 ; 
        END 
    END D_0_2 
    PIN G_0_2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.66 1.24 10.72 1.5 ; 
        END 
    END G_0_2 
    PIN S_0_2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.66 1.7 10.72 1.9 ; 
        END 
    END S_0_2 
    PIN D_0_3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.12 3.3 13.18 3.5 ; 
        END 
    END D_0_3 
    PIN G_0_3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.12 1.24 13.18 1.5 ; 
        END 
    END G_0_3 
    PIN S_0_3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.12 1.7 13.18 1.9 ; 
        END 
    END S_0_3 
    PIN D_1_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.74 5.88 5.8 6.08 ; 
        END 
    END D_1_0 
    PIN G_1_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.74 3.82 5.8 4.08 ; 
        END 
    END G_1_0 
    PIN S_1_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.74 4.28 5.8 4.48 ; 
        END 
    END S_1_0 
    PIN D_1_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.2 5.88 8.26 6.08 ; 
        END 
    END D_1_1 
    PIN G_1_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.2 3.82 8.26 4.08 ; 
        END 
    END G_1_1 
    PIN S_1_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.2 4.28 8.26 4.48 ; 
        END 
    END S_1_1 
    PIN D_1_2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.66 5.88 10.72 6.08 ; 
        END 
    END D_1_2 
    PIN G_1_2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.66 3.82 10.72 4.08 ; 
        END 
    END G_1_2 
    PIN S_1_2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.66 4.28 10.72 4.48 ; 
        END 
    END S_1_2 
    PIN D_1_3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.12 5.88 13.18 6.08 ; 
        END 
    END D_1_3 
    PIN G_1_3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.12 3.82 13.18 4.08 ; 
        END 
    END G_1_3 
    PIN S_1_3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.12 4.28 13.18 4.48 ; 
        END 
    END S_1_3 
    PIN D_2_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.74 8.46 5.8 8.66 ; 
        END 
    END D_2_0 
    PIN G_2_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.74 6.4 5.8 6.66 ; 
        END 
    END G_2_0 
    PIN S_2_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.74 6.86 5.8 7.06 ; 
        END 
    END S_2_0 
    PIN D_2_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.2 8.46 8.26 8.66 ; 
        END 
    END D_2_1 
    PIN G_2_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.2 6.4 8.26 6.66 ; 
        END 
    END G_2_1 
    PIN S_2_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.2 6.86 8.26 7.06 ; 
        END 
    END S_2_1 
    PIN D_2_2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.66 8.46 10.72 8.66 ; 
        END 
    END D_2_2 
    PIN G_2_2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.66 6.4 10.72 6.66 ; 
        END 
    END G_2_2 
    PIN S_2_2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.66 6.86 10.72 7.06 ; 
        END 
    END S_2_2 
    PIN D_2_3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.12 8.46 13.18 8.66 ; 
        END 
    END D_2_3 
    PIN G_2_3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.12 6.4 13.18 6.66 ; 
        END 
    END G_2_3 
    PIN S_2_3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.12 6.86 13.18 7.06 ; 
        END 
    END S_2_3 
    PIN D_3_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.74 11.04 5.8 11.24 ; 
        END 
    END D_3_0 
    PIN G_3_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.74 8.98 5.8 9.24 ; 
        END 
    END G_3_0 
    PIN S_3_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.74 9.44 5.8 9.64 ; 
        END 
    END S_3_0 
    PIN D_3_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.2 11.04 8.26 11.24 ; 
        END 
    END D_3_1 
    PIN G_3_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.2 8.98 8.26 9.24 ; 
        END 
    END G_3_1 
    PIN S_3_1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 6.2 9.44 8.26 9.64 ; 
        END 
    END S_3_1 
    PIN D_3_2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.66 11.04 10.72 11.24 ; 
        END 
    END D_3_2 
    PIN G_3_2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.66 8.98 10.72 9.24 ; 
        END 
    END G_3_2 
    PIN S_3_2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.66 9.44 10.72 9.64 ; 
        END 
    END S_3_2 
    PIN D_3_3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.12 11.04 13.18 11.24 ; 
        END 
    END D_3_3 
    PIN G_3_3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.12 8.98 13.18 9.24 ; 
        END 
    END G_3_3 
    PIN S_3_3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 11.12 9.44 13.18 9.64 ; 
        END 
    END S_3_3 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.62 0.64 16.3 0.9 ; 
                RECT 0.62 0.62 0.88 11.24 ; 
                RECT 16.04 0.62 16.3 11.24 ; 
        END 
    END VDD 
    OBS 
        LAYER Metal1 ;
            RECT 1.35 1.9 1.51 3.07 ; 
            RECT 2.23 2.13 2.39 3.3 ; 
            RECT 3.11 1.9 3.27 3.07 ; 
            RECT 1.28 3.3 3.34 3.5 ; 
            RECT 1.28 1.7 3.34 1.9 ; 
            RECT 1.28 1.24 3.34 1.5 ; 
            RECT 0.62 3.3 1.28 3.5 ; 
            RECT 0.62 1.7 1.28 1.9 ; 
            RECT 0.62 1.24 1.28 1.5 ; 
            RECT 3.81 1.9 3.97 3.07 ; 
            RECT 4.69 2.13 4.85 3.3 ; 
            RECT 5.57 1.9 5.73 3.07 ; 
            RECT 6.27 1.9 6.43 3.07 ; 
            RECT 7.15 2.13 7.31 3.3 ; 
            RECT 8.03 1.9 8.19 3.07 ; 
            RECT 8.73 1.9 8.89 3.07 ; 
            RECT 9.61 2.13 9.77 3.3 ; 
            RECT 10.49 1.9 10.65 3.07 ; 
            RECT 11.19 1.9 11.35 3.07 ; 
            RECT 12.07 2.13 12.23 3.3 ; 
            RECT 12.95 1.9 13.11 3.07 ; 
            RECT 13.65 1.9 13.81 3.07 ; 
            RECT 14.53 2.13 14.69 3.3 ; 
            RECT 15.41 1.9 15.57 3.07 ; 
            RECT 13.58 3.3 15.64 3.5 ; 
            RECT 13.58 1.7 15.64 1.9 ; 
            RECT 13.58 1.24 15.64 1.5 ; 
            RECT 15.64 3.3 16.3 3.5 ; 
            RECT 15.64 1.7 16.3 1.9 ; 
            RECT 15.64 1.24 16.3 1.5 ; 
            RECT 1.35 4.48 1.51 5.65 ; 
            RECT 2.23 4.71 2.39 5.88 ; 
            RECT 3.11 4.48 3.27 5.65 ; 
            RECT 1.28 5.88 3.34 6.08 ; 
            RECT 1.28 4.28 3.34 4.48 ; 
            RECT 1.28 3.82 3.34 4.08 ; 
            RECT 0.62 5.88 1.28 6.08 ; 
            RECT 0.62 4.28 1.28 4.48 ; 
            RECT 0.62 3.82 1.28 4.08 ; 
            RECT 3.81 4.48 3.97 5.65 ; 
            RECT 4.69 4.71 4.85 5.88 ; 
            RECT 5.57 4.48 5.73 5.65 ; 
            RECT 6.27 4.48 6.43 5.65 ; 
            RECT 7.15 4.71 7.31 5.88 ; 
            RECT 8.03 4.48 8.19 5.65 ; 
            RECT 8.73 4.48 8.89 5.65 ; 
            RECT 9.61 4.71 9.77 5.88 ; 
            RECT 10.49 4.48 10.65 5.65 ; 
            RECT 11.19 4.48 11.35 5.65 ; 
            RECT 12.07 4.71 12.23 5.88 ; 
            RECT 12.95 4.48 13.11 5.65 ; 
            RECT 13.65 4.48 13.81 5.65 ; 
            RECT 14.53 4.71 14.69 5.88 ; 
            RECT 15.41 4.48 15.57 5.65 ; 
            RECT 13.58 5.88 15.64 6.08 ; 
            RECT 13.58 4.28 15.64 4.48 ; 
            RECT 13.58 3.82 15.64 4.08 ; 
            RECT 15.64 5.88 16.3 6.08 ; 
            RECT 15.64 4.28 16.3 4.48 ; 
            RECT 15.64 3.82 16.3 4.08 ; 
            RECT 1.35 7.06 1.51 8.23 ; 
            RECT 2.23 7.29 2.39 8.46 ; 
            RECT 3.11 7.06 3.27 8.23 ; 
            RECT 1.28 8.46 3.34 8.66 ; 
            RECT 1.28 6.86 3.34 7.06 ; 
            RECT 1.28 6.4 3.34 6.66 ; 
            RECT 0.62 8.46 1.28 8.66 ; 
            RECT 0.62 6.86 1.28 7.06 ; 
            RECT 0.62 6.4 1.28 6.66 ; 
            RECT 3.81 7.06 3.97 8.23 ; 
            RECT 4.69 7.29 4.85 8.46 ; 
            RECT 5.57 7.06 5.73 8.23 ; 
            RECT 6.27 7.06 6.43 8.23 ; 
            RECT 7.15 7.29 7.31 8.46 ; 
            RECT 8.03 7.06 8.19 8.23 ; 
            RECT 8.73 7.06 8.89 8.23 ; 
            RECT 9.61 7.29 9.77 8.46 ; 
            RECT 10.49 7.06 10.65 8.23 ; 
            RECT 11.19 7.06 11.35 8.23 ; 
            RECT 12.07 7.29 12.23 8.46 ; 
            RECT 12.95 7.06 13.11 8.23 ; 
            RECT 13.65 7.06 13.81 8.23 ; 
            RECT 14.53 7.29 14.69 8.46 ; 
            RECT 15.41 7.06 15.57 8.23 ; 
            RECT 13.58 8.46 15.64 8.66 ; 
            RECT 13.58 6.86 15.64 7.06 ; 
            RECT 13.58 6.4 15.64 6.66 ; 
            RECT 15.64 8.46 16.3 8.66 ; 
            RECT 15.64 6.86 16.3 7.06 ; 
            RECT 15.64 6.4 16.3 6.66 ; 
            RECT 1.35 9.64 1.51 10.81 ; 
            RECT 2.23 9.87 2.39 11.04 ; 
            RECT 3.11 9.64 3.27 10.81 ; 
            RECT 1.28 11.04 3.34 11.24 ; 
            RECT 1.28 9.44 3.34 9.64 ; 
            RECT 1.28 8.98 3.34 9.24 ; 
            RECT 0.62 11.04 1.28 11.24 ; 
            RECT 0.62 9.44 1.28 9.64 ; 
            RECT 0.62 8.98 1.28 9.24 ; 
            RECT 3.81 9.64 3.97 10.81 ; 
            RECT 4.69 9.87 4.85 11.04 ; 
            RECT 5.57 9.64 5.73 10.81 ; 
            RECT 6.27 9.64 6.43 10.81 ; 
            RECT 7.15 9.87 7.31 11.04 ; 
            RECT 8.03 9.64 8.19 10.81 ; 
            RECT 8.73 9.64 8.89 10.81 ; 
            RECT 9.61 9.87 9.77 11.04 ; 
            RECT 10.49 9.64 10.65 10.81 ; 
            RECT 11.19 9.64 11.35 10.81 ; 
            RECT 12.07 9.87 12.23 11.04 ; 
            RECT 12.95 9.64 13.11 10.81 ; 
            RECT 13.65 9.64 13.81 10.81 ; 
            RECT 14.53 9.87 14.69 11.04 ; 
            RECT 15.41 9.64 15.57 10.81 ; 
            RECT 13.58 11.04 15.64 11.24 ; 
            RECT 13.58 9.44 15.64 9.64 ; 
            RECT 13.58 8.98 15.64 9.24 ; 
            RECT 15.64 11.04 16.3 11.24 ; 
            RECT 15.64 9.44 16.3 9.64 ; 
            RECT 15.64 8.98 16.3 9.24 ; 
    END 
END pmos_4x4 
END LIBRARY 

