# pmirror_4x2: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO pmirror_4x2 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 21.84 BY 23.725 ;
    PIN IREF 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.74 1.24 5.8 1.5 ; 
                RECT 6.2 1.24 8.26 1.5 ; 
                RECT 8.66 1.24 10.72 1.5 ; 
                RECT 11.12 1.24 13.18 1.5 ; 
                RECT 13.58 1.24 15.64 1.5 ; 
                RECT 16.04 1.24 18.1 1.5 ; 
                RECT 6.2 5.88 8.26 6.08 ; 
                RECT 13.58 5.88 15.64 6.08 ; 
                RECT 3.74 6.4 5.8 6.66 ; 
                RECT 6.2 6.4 8.26 6.66 ; 
                RECT 8.66 6.4 10.72 6.66 ; 
                RECT 11.12 6.4 13.18 6.66 ; 
                RECT 13.58 6.4 15.64 6.66 ; 
                RECT 16.04 6.4 18.1 6.66 ; 
                RECT 6.2 11.04 8.26 11.24 ; 
                RECT 13.58 11.04 15.64 11.24 ; 
                RECT 3.74 11.56 5.8 11.82 ; 
                RECT 6.2 11.56 8.26 11.82 ; 
                RECT 8.66 11.56 10.72 11.82 ; 
                RECT 11.12 11.56 13.18 11.82 ; 
                RECT 13.58 11.56 15.64 11.82 ; 
                RECT 16.04 11.56 18.1 11.82 ; 
                RECT 6.2 16.2 8.26 16.4 ; 
                RECT 13.58 16.2 15.64 16.4 ; 
                RECT 3.74 16.72 5.8 16.98 ; 
                RECT 6.2 16.72 8.26 16.98 ; 
                RECT 8.66 16.72 10.72 16.98 ; 
                RECT 11.12 16.72 13.18 16.98 ; 
                RECT 13.58 16.72 15.64 16.98 ; 
                RECT 16.04 16.72 18.1 16.98 ; 
                RECT 6.2 21.96 8.26 22.16 ; 
                RECT 13.58 21.96 15.64 22.16 ; 
        END 
    END IREF 
    PIN OUT1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.74 5.88 5.8 6.08 ; 
                RECT 8.66 5.88 10.72 6.08 ; 
                RECT 11.12 5.88 13.18 6.08 ; 
                RECT 16.04 5.88 18.1 6.08 ; 
                RECT 3.74 11.04 5.8 11.24 ; 
                RECT 8.66 11.04 10.72 11.24 ; 
                RECT 11.12 11.04 13.18 11.24 ; 
                RECT 16.04 11.04 18.1 11.24 ; 
                RECT 3.74 16.2 5.8 16.4 ; 
                RECT 8.66 16.2 10.72 16.4 ; 
                RECT 11.12 16.2 13.18 16.4 ; 
                RECT 16.04 16.2 18.1 16.4 ; 
                RECT 3.74 21.96 5.8 22.16 ; 
                RECT 8.66 21.96 10.72 22.16 ; 
                RECT 11.12 21.96 13.18 22.16 ; 
                RECT 16.04 21.96 18.1 22.16 ; 
        END 
    END OUT1 
    PIN VCASC 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.74 3.82 5.8 4.08 ; 
                RECT 6.2 3.82 8.26 4.08 ; 
                RECT 8.66 3.82 10.72 4.08 ; 
                RECT 11.12 3.82 13.18 4.08 ; 
                RECT 13.58 3.82 15.64 4.08 ; 
                RECT 16.04 3.82 18.1 4.08 ; 
                RECT 3.74 8.98 5.8 9.24 ; 
                RECT 6.2 8.98 8.26 9.24 ; 
                RECT 8.66 8.98 10.72 9.24 ; 
                RECT 11.12 8.98 13.18 9.24 ; 
                RECT 13.58 8.98 15.64 9.24 ; 
                RECT 16.04 8.98 18.1 9.24 ; 
                RECT 3.74 14.14 5.8 14.4 ; 
                RECT 6.2 14.14 8.26 14.4 ; 
                RECT 8.66 14.14 10.72 14.4 ; 
                RECT 11.12 14.14 13.18 14.4 ; 
                RECT 13.58 14.14 15.64 14.4 ; 
                RECT 16.04 14.14 18.1 14.4 ; 
                RECT 3.74 19.9 5.8 20.16 ; 
                RECT 6.2 19.9 8.26 20.16 ; 
                RECT 8.66 19.9 10.72 20.16 ; 
                RECT 11.12 19.9 13.18 20.16 ; 
                RECT 13.58 19.9 15.64 20.16 ; 
                RECT 16.04 19.9 18.1 20.16 ; 
        END 
    END VCASC 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.62 0.64 21.22 0.9 ; 
                RECT 0.62 19.3 21.22 19.56 ; 
                RECT 0.62 0.62 0.88 22.16 ; 
                RECT 20.96 0.62 21.22 22.16 ; 
                RECT 3.74 1.7 5.8 1.9 ; 
                RECT 6.2 1.7 8.26 1.9 ; 
                RECT 8.66 1.7 10.72 1.9 ; 
                RECT 11.12 1.7 13.18 1.9 ; 
                RECT 13.58 1.7 15.64 1.9 ; 
                RECT 16.04 1.7 18.1 1.9 ; 
                RECT 3.74 6.86 5.8 7.06 ; 
                RECT 6.2 6.86 8.26 7.06 ; 
                RECT 8.66 6.86 10.72 7.06 ; 
                RECT 11.12 6.86 13.18 7.06 ; 
                RECT 13.58 6.86 15.64 7.06 ; 
                RECT 16.04 6.86 18.1 7.06 ; 
                RECT 3.74 12.02 5.8 12.22 ; 
                RECT 6.2 12.02 8.26 12.22 ; 
                RECT 8.66 12.02 10.72 12.22 ; 
                RECT 11.12 12.02 13.18 12.22 ; 
                RECT 13.58 12.02 15.64 12.22 ; 
                RECT 16.04 12.02 18.1 12.22 ; 
                RECT 3.74 17.18 5.8 17.38 ; 
                RECT 6.2 17.18 8.26 17.38 ; 
                RECT 8.66 17.18 10.72 17.38 ; 
                RECT 11.12 17.18 13.18 17.38 ; 
                RECT 13.58 17.18 15.64 17.38 ; 
                RECT 16.04 17.18 18.1 17.38 ; 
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
            RECT 3.74 3.3 5.8 3.5 ; 
            RECT 6.27 1.9 6.43 3.07 ; 
            RECT 7.15 2.13 7.31 3.3 ; 
            RECT 8.03 1.9 8.19 3.07 ; 
            RECT 6.2 3.3 8.26 3.5 ; 
            RECT 8.73 1.9 8.89 3.07 ; 
            RECT 9.61 2.13 9.77 3.3 ; 
            RECT 10.49 1.9 10.65 3.07 ; 
            RECT 8.66 3.3 10.72 3.5 ; 
            RECT 11.19 1.9 11.35 3.07 ; 
            RECT 12.07 2.13 12.23 3.3 ; 
            RECT 12.95 1.9 13.11 3.07 ; 
            RECT 11.12 3.3 13.18 3.5 ; 
            RECT 13.65 1.9 13.81 3.07 ; 
            RECT 14.53 2.13 14.69 3.3 ; 
            RECT 15.41 1.9 15.57 3.07 ; 
            RECT 13.58 3.3 15.64 3.5 ; 
            RECT 16.11 1.9 16.27 3.07 ; 
            RECT 16.99 2.13 17.15 3.3 ; 
            RECT 17.87 1.9 18.03 3.07 ; 
            RECT 16.04 3.3 18.1 3.5 ; 
            RECT 18.57 1.9 18.73 3.07 ; 
            RECT 19.45 2.13 19.61 3.3 ; 
            RECT 20.33 1.9 20.49 3.07 ; 
            RECT 18.5 3.3 20.56 3.5 ; 
            RECT 18.5 1.7 20.56 1.9 ; 
            RECT 18.5 1.24 20.56 1.5 ; 
            RECT 20.56 3.3 21.22 3.5 ; 
            RECT 20.56 1.7 21.22 1.9 ; 
            RECT 20.56 1.24 21.22 1.5 ; 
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
            RECT 3.74 4.28 5.8 4.48 ; 
            RECT 6.27 4.48 6.43 5.65 ; 
            RECT 7.15 4.71 7.31 5.88 ; 
            RECT 8.03 4.48 8.19 5.65 ; 
            RECT 6.2 4.28 8.26 4.48 ; 
            RECT 8.73 4.48 8.89 5.65 ; 
            RECT 9.61 4.71 9.77 5.88 ; 
            RECT 10.49 4.48 10.65 5.65 ; 
            RECT 8.66 4.28 10.72 4.48 ; 
            RECT 11.19 4.48 11.35 5.65 ; 
            RECT 12.07 4.71 12.23 5.88 ; 
            RECT 12.95 4.48 13.11 5.65 ; 
            RECT 11.12 4.28 13.18 4.48 ; 
            RECT 13.65 4.48 13.81 5.65 ; 
            RECT 14.53 4.71 14.69 5.88 ; 
            RECT 15.41 4.48 15.57 5.65 ; 
            RECT 13.58 4.28 15.64 4.48 ; 
            RECT 16.11 4.48 16.27 5.65 ; 
            RECT 16.99 4.71 17.15 5.88 ; 
            RECT 17.87 4.48 18.03 5.65 ; 
            RECT 16.04 4.28 18.1 4.48 ; 
            RECT 18.57 4.48 18.73 5.65 ; 
            RECT 19.45 4.71 19.61 5.88 ; 
            RECT 20.33 4.48 20.49 5.65 ; 
            RECT 18.5 5.88 20.56 6.08 ; 
            RECT 18.5 4.28 20.56 4.48 ; 
            RECT 18.5 3.82 20.56 4.08 ; 
            RECT 20.56 5.88 21.22 6.08 ; 
            RECT 20.56 4.28 21.22 4.48 ; 
            RECT 20.56 3.82 21.22 4.08 ; 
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
            RECT 3.74 8.46 5.8 8.66 ; 
            RECT 6.27 7.06 6.43 8.23 ; 
            RECT 7.15 7.29 7.31 8.46 ; 
            RECT 8.03 7.06 8.19 8.23 ; 
            RECT 6.2 8.46 8.26 8.66 ; 
            RECT 8.73 7.06 8.89 8.23 ; 
            RECT 9.61 7.29 9.77 8.46 ; 
            RECT 10.49 7.06 10.65 8.23 ; 
            RECT 8.66 8.46 10.72 8.66 ; 
            RECT 11.19 7.06 11.35 8.23 ; 
            RECT 12.07 7.29 12.23 8.46 ; 
            RECT 12.95 7.06 13.11 8.23 ; 
            RECT 11.12 8.46 13.18 8.66 ; 
            RECT 13.65 7.06 13.81 8.23 ; 
            RECT 14.53 7.29 14.69 8.46 ; 
            RECT 15.41 7.06 15.57 8.23 ; 
            RECT 13.58 8.46 15.64 8.66 ; 
            RECT 16.11 7.06 16.27 8.23 ; 
            RECT 16.99 7.29 17.15 8.46 ; 
            RECT 17.87 7.06 18.03 8.23 ; 
            RECT 16.04 8.46 18.1 8.66 ; 
            RECT 18.57 7.06 18.73 8.23 ; 
            RECT 19.45 7.29 19.61 8.46 ; 
            RECT 20.33 7.06 20.49 8.23 ; 
            RECT 18.5 8.46 20.56 8.66 ; 
            RECT 18.5 6.86 20.56 7.06 ; 
            RECT 18.5 6.4 20.56 6.66 ; 
            RECT 20.56 8.46 21.22 8.66 ; 
            RECT 20.56 6.86 21.22 7.06 ; 
            RECT 20.56 6.4 21.22 6.66 ; 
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
            RECT 3.74 9.44 5.8 9.64 ; 
            RECT 6.27 9.64 6.43 10.81 ; 
            RECT 7.15 9.87 7.31 11.04 ; 
            RECT 8.03 9.64 8.19 10.81 ; 
            RECT 6.2 9.44 8.26 9.64 ; 
            RECT 8.73 9.64 8.89 10.81 ; 
            RECT 9.61 9.87 9.77 11.04 ; 
            RECT 10.49 9.64 10.65 10.81 ; 
            RECT 8.66 9.44 10.72 9.64 ; 
            RECT 11.19 9.64 11.35 10.81 ; 
            RECT 12.07 9.87 12.23 11.04 ; 
            RECT 12.95 9.64 13.11 10.81 ; 
            RECT 11.12 9.44 13.18 9.64 ; 
            RECT 13.65 9.64 13.81 10.81 ; 
            RECT 14.53 9.87 14.69 11.04 ; 
            RECT 15.41 9.64 15.57 10.81 ; 
            RECT 13.58 9.44 15.64 9.64 ; 
            RECT 16.11 9.64 16.27 10.81 ; 
            RECT 16.99 9.87 17.15 11.04 ; 
            RECT 17.87 9.64 18.03 10.81 ; 
            RECT 16.04 9.44 18.1 9.64 ; 
            RECT 18.57 9.64 18.73 10.81 ; 
            RECT 19.45 9.87 19.61 11.04 ; 
            RECT 20.33 9.64 20.49 10.81 ; 
            RECT 18.5 11.04 20.56 11.24 ; 
            RECT 18.5 9.44 20.56 9.64 ; 
            RECT 18.5 8.98 20.56 9.24 ; 
            RECT 20.56 11.04 21.22 11.24 ; 
            RECT 20.56 9.44 21.22 9.64 ; 
            RECT 20.56 8.98 21.22 9.24 ; 
            RECT 1.35 12.22 1.51 13.39 ; 
            RECT 2.23 12.45 2.39 13.62 ; 
            RECT 3.11 12.22 3.27 13.39 ; 
            RECT 1.28 13.62 3.34 13.82 ; 
            RECT 1.28 12.02 3.34 12.22 ; 
            RECT 1.28 11.56 3.34 11.82 ; 
            RECT 0.62 13.62 1.28 13.82 ; 
            RECT 0.62 12.02 1.28 12.22 ; 
            RECT 0.62 11.56 1.28 11.82 ; 
            RECT 3.81 12.22 3.97 13.39 ; 
            RECT 4.69 12.45 4.85 13.62 ; 
            RECT 5.57 12.22 5.73 13.39 ; 
            RECT 3.74 13.62 5.8 13.82 ; 
            RECT 6.27 12.22 6.43 13.39 ; 
            RECT 7.15 12.45 7.31 13.62 ; 
            RECT 8.03 12.22 8.19 13.39 ; 
            RECT 6.2 13.62 8.26 13.82 ; 
            RECT 8.73 12.22 8.89 13.39 ; 
            RECT 9.61 12.45 9.77 13.62 ; 
            RECT 10.49 12.22 10.65 13.39 ; 
            RECT 8.66 13.62 10.72 13.82 ; 
            RECT 11.19 12.22 11.35 13.39 ; 
            RECT 12.07 12.45 12.23 13.62 ; 
            RECT 12.95 12.22 13.11 13.39 ; 
            RECT 11.12 13.62 13.18 13.82 ; 
            RECT 13.65 12.22 13.81 13.39 ; 
            RECT 14.53 12.45 14.69 13.62 ; 
            RECT 15.41 12.22 15.57 13.39 ; 
            RECT 13.58 13.62 15.64 13.82 ; 
            RECT 16.11 12.22 16.27 13.39 ; 
            RECT 16.99 12.45 17.15 13.62 ; 
            RECT 17.87 12.22 18.03 13.39 ; 
            RECT 16.04 13.62 18.1 13.82 ; 
            RECT 18.57 12.22 18.73 13.39 ; 
            RECT 19.45 12.45 19.61 13.62 ; 
            RECT 20.33 12.22 20.49 13.39 ; 
            RECT 18.5 13.62 20.56 13.82 ; 
            RECT 18.5 12.02 20.56 12.22 ; 
            RECT 18.5 11.56 20.56 11.82 ; 
            RECT 20.56 13.62 21.22 13.82 ; 
            RECT 20.56 12.02 21.22 12.22 ; 
            RECT 20.56 11.56 21.22 11.82 ; 
            RECT 1.35 14.8 1.51 15.97 ; 
            RECT 2.23 15.03 2.39 16.2 ; 
            RECT 3.11 14.8 3.27 15.97 ; 
            RECT 1.28 16.2 3.34 16.4 ; 
            RECT 1.28 14.6 3.34 14.8 ; 
            RECT 1.28 14.14 3.34 14.4 ; 
            RECT 0.62 16.2 1.28 16.4 ; 
            RECT 0.62 14.6 1.28 14.8 ; 
            RECT 0.62 14.14 1.28 14.4 ; 
            RECT 3.81 14.8 3.97 15.97 ; 
            RECT 4.69 15.03 4.85 16.2 ; 
            RECT 5.57 14.8 5.73 15.97 ; 
            RECT 3.74 14.6 5.8 14.8 ; 
            RECT 6.27 14.8 6.43 15.97 ; 
            RECT 7.15 15.03 7.31 16.2 ; 
            RECT 8.03 14.8 8.19 15.97 ; 
            RECT 6.2 14.6 8.26 14.8 ; 
            RECT 8.73 14.8 8.89 15.97 ; 
            RECT 9.61 15.03 9.77 16.2 ; 
            RECT 10.49 14.8 10.65 15.97 ; 
            RECT 8.66 14.6 10.72 14.8 ; 
            RECT 11.19 14.8 11.35 15.97 ; 
            RECT 12.07 15.03 12.23 16.2 ; 
            RECT 12.95 14.8 13.11 15.97 ; 
            RECT 11.12 14.6 13.18 14.8 ; 
            RECT 13.65 14.8 13.81 15.97 ; 
            RECT 14.53 15.03 14.69 16.2 ; 
            RECT 15.41 14.8 15.57 15.97 ; 
            RECT 13.58 14.6 15.64 14.8 ; 
            RECT 16.11 14.8 16.27 15.97 ; 
            RECT 16.99 15.03 17.15 16.2 ; 
            RECT 17.87 14.8 18.03 15.97 ; 
            RECT 16.04 14.6 18.1 14.8 ; 
            RECT 18.57 14.8 18.73 15.97 ; 
            RECT 19.45 15.03 19.61 16.2 ; 
            RECT 20.33 14.8 20.49 15.97 ; 
            RECT 18.5 16.2 20.56 16.4 ; 
            RECT 18.5 14.6 20.56 14.8 ; 
            RECT 18.5 14.14 20.56 14.4 ; 
            RECT 20.56 16.2 21.22 16.4 ; 
            RECT 20.56 14.6 21.22 14.8 ; 
            RECT 20.56 14.14 21.22 14.4 ; 
            RECT 1.35 17.38 1.51 18.55 ; 
            RECT 2.23 17.61 2.39 18.78 ; 
            RECT 3.11 17.38 3.27 18.55 ; 
            RECT 1.28 18.78 3.34 18.98 ; 
            RECT 1.28 17.18 3.34 17.38 ; 
            RECT 1.28 16.72 3.34 16.98 ; 
            RECT 0.62 18.78 1.28 18.98 ; 
            RECT 0.62 17.18 1.28 17.38 ; 
            RECT 0.62 16.72 1.28 16.98 ; 
            RECT 3.81 17.38 3.97 18.55 ; 
            RECT 4.69 17.61 4.85 18.78 ; 
            RECT 5.57 17.38 5.73 18.55 ; 
            RECT 3.74 18.78 5.8 18.98 ; 
            RECT 6.27 17.38 6.43 18.55 ; 
            RECT 7.15 17.61 7.31 18.78 ; 
            RECT 8.03 17.38 8.19 18.55 ; 
            RECT 6.2 18.78 8.26 18.98 ; 
            RECT 8.73 17.38 8.89 18.55 ; 
            RECT 9.61 17.61 9.77 18.78 ; 
            RECT 10.49 17.38 10.65 18.55 ; 
            RECT 8.66 18.78 10.72 18.98 ; 
            RECT 11.19 17.38 11.35 18.55 ; 
            RECT 12.07 17.61 12.23 18.78 ; 
            RECT 12.95 17.38 13.11 18.55 ; 
            RECT 11.12 18.78 13.18 18.98 ; 
            RECT 13.65 17.38 13.81 18.55 ; 
            RECT 14.53 17.61 14.69 18.78 ; 
            RECT 15.41 17.38 15.57 18.55 ; 
            RECT 13.58 18.78 15.64 18.98 ; 
            RECT 16.11 17.38 16.27 18.55 ; 
            RECT 16.99 17.61 17.15 18.78 ; 
            RECT 17.87 17.38 18.03 18.55 ; 
            RECT 16.04 18.78 18.1 18.98 ; 
            RECT 18.57 17.38 18.73 18.55 ; 
            RECT 19.45 17.61 19.61 18.78 ; 
            RECT 20.33 17.38 20.49 18.55 ; 
            RECT 18.5 18.78 20.56 18.98 ; 
            RECT 18.5 17.18 20.56 17.38 ; 
            RECT 18.5 16.72 20.56 16.98 ; 
            RECT 20.56 18.78 21.22 18.98 ; 
            RECT 20.56 17.18 21.22 17.38 ; 
            RECT 20.56 16.72 21.22 16.98 ; 
            RECT 1.35 20.56 1.51 21.73 ; 
            RECT 2.23 20.79 2.39 21.96 ; 
            RECT 3.11 20.56 3.27 21.73 ; 
            RECT 1.28 21.96 3.34 22.16 ; 
            RECT 1.28 20.36 3.34 20.56 ; 
            RECT 1.28 19.9 3.34 20.16 ; 
            RECT 0.62 21.96 1.28 22.16 ; 
            RECT 0.62 20.36 1.28 20.56 ; 
            RECT 0.62 19.9 1.28 20.16 ; 
            RECT 3.81 20.56 3.97 21.73 ; 
            RECT 4.69 20.79 4.85 21.96 ; 
            RECT 5.57 20.56 5.73 21.73 ; 
            RECT 3.74 20.36 5.8 20.56 ; 
            RECT 6.27 20.56 6.43 21.73 ; 
            RECT 7.15 20.79 7.31 21.96 ; 
            RECT 8.03 20.56 8.19 21.73 ; 
            RECT 6.2 20.36 8.26 20.56 ; 
            RECT 8.73 20.56 8.89 21.73 ; 
            RECT 9.61 20.79 9.77 21.96 ; 
            RECT 10.49 20.56 10.65 21.73 ; 
            RECT 8.66 20.36 10.72 20.56 ; 
            RECT 11.19 20.56 11.35 21.73 ; 
            RECT 12.07 20.79 12.23 21.96 ; 
            RECT 12.95 20.56 13.11 21.73 ; 
            RECT 11.12 20.36 13.18 20.56 ; 
            RECT 13.65 20.56 13.81 21.73 ; 
            RECT 14.53 20.79 14.69 21.96 ; 
            RECT 15.41 20.56 15.57 21.73 ; 
            RECT 13.58 20.36 15.64 20.56 ; 
            RECT 16.11 20.56 16.27 21.73 ; 
            RECT 16.99 20.79 17.15 21.96 ; 
            RECT 17.87 20.56 18.03 21.73 ; 
            RECT 16.04 20.36 18.1 20.56 ; 
            RECT 18.57 20.56 18.73 21.73 ; 
            RECT 19.45 20.79 19.61 21.96 ; 
            RECT 20.33 20.56 20.49 21.73 ; 
            RECT 18.5 21.96 20.56 22.16 ; 
            RECT 18.5 20.36 20.56 20.56 ; 
            RECT 18.5 19.9 20.56 20.16 ; 
            RECT 20.56 21.96 21.22 22.16 ; 
            RECT 20.56 20.36 21.22 20.56 ; 
            RECT 20.56 19.9 21.22 20.16 ; 
            RECT 1.28 1.7 20.56 1.9 ; 
            RECT 3.74 1.24 18.1 1.5 ; 
            RECT 3.74 3.82 18.1 4.08 ; 
            RECT 1.28 6.86 20.56 7.06 ; 
            RECT 3.74 6.4 18.1 6.66 ; 
            RECT 3.74 8.98 18.1 9.24 ; 
            RECT 1.28 12.02 20.56 12.22 ; 
            RECT 3.74 11.56 18.1 11.82 ; 
            RECT 3.74 14.14 18.1 14.4 ; 
            RECT 1.28 17.18 20.56 17.38 ; 
            RECT 3.74 16.72 18.1 16.98 ; 
            RECT 3.74 19.9 18.1 20.16 ; 
            RECT 5.1 3.255 5.39 3.545 ; 
            RECT 5.505 5.035 5.795 5.325 ; 
            RECT 7.56 3.255 7.85 3.545 ; 
            RECT 7.965 5.035 8.255 5.325 ; 
            RECT 10.02 3.255 10.31 3.545 ; 
            RECT 10.425 5.035 10.715 5.325 ; 
            RECT 12.48 3.255 12.77 3.545 ; 
            RECT 12.885 5.035 13.175 5.325 ; 
            RECT 14.94 3.255 15.23 3.545 ; 
            RECT 15.345 5.035 15.635 5.325 ; 
            RECT 17.4 3.255 17.69 3.545 ; 
            RECT 17.805 5.035 18.095 5.325 ; 
            RECT 5.1 8.415 5.39 8.705 ; 
            RECT 5.505 10.195 5.795 10.485 ; 
            RECT 7.56 8.415 7.85 8.705 ; 
            RECT 7.965 10.195 8.255 10.485 ; 
            RECT 10.02 8.415 10.31 8.705 ; 
            RECT 10.425 10.195 10.715 10.485 ; 
            RECT 12.48 8.415 12.77 8.705 ; 
            RECT 12.885 10.195 13.175 10.485 ; 
            RECT 14.94 8.415 15.23 8.705 ; 
            RECT 15.345 10.195 15.635 10.485 ; 
            RECT 17.4 8.415 17.69 8.705 ; 
            RECT 17.805 10.195 18.095 10.485 ; 
            RECT 5.1 13.575 5.39 13.865 ; 
            RECT 5.505 15.355 5.795 15.645 ; 
            RECT 7.56 13.575 7.85 13.865 ; 
            RECT 7.965 15.355 8.255 15.645 ; 
            RECT 10.02 13.575 10.31 13.865 ; 
            RECT 10.425 15.355 10.715 15.645 ; 
            RECT 12.48 13.575 12.77 13.865 ; 
            RECT 12.885 15.355 13.175 15.645 ; 
            RECT 14.94 13.575 15.23 13.865 ; 
            RECT 15.345 15.355 15.635 15.645 ; 
            RECT 17.4 13.575 17.69 13.865 ; 
            RECT 17.805 15.355 18.095 15.645 ; 
            RECT 5.1 18.735 5.39 19.025 ; 
            RECT 5.505 21.115 5.795 21.405 ; 
            RECT 7.56 18.735 7.85 19.025 ; 
            RECT 7.965 21.115 8.255 21.405 ; 
            RECT 10.02 18.735 10.31 19.025 ; 
            RECT 10.425 21.115 10.715 21.405 ; 
            RECT 12.48 18.735 12.77 19.025 ; 
            RECT 12.885 21.115 13.175 21.405 ; 
            RECT 14.94 18.735 15.23 19.025 ; 
            RECT 15.345 21.115 15.635 21.405 ; 
            RECT 17.4 18.735 17.69 19.025 ; 
            RECT 17.805 21.115 18.095 21.405 ; 
            RECT 4.15 5.835 4.44 6.125 ; 
            RECT 4.15 10.995 4.44 11.285 ; 
            RECT 4.15 16.155 4.44 16.445 ; 
            RECT 4.15 21.915 4.44 22.205 ; 
            RECT 6.61 1.225 6.9 1.515 ; 
            RECT 6.61 5.835 6.9 6.125 ; 
            RECT 6.61 6.385 6.9 6.675 ; 
            RECT 6.61 10.995 6.9 11.285 ; 
            RECT 6.61 11.545 6.9 11.835 ; 
            RECT 6.61 16.155 6.9 16.445 ; 
            RECT 6.61 16.705 6.9 16.995 ; 
            RECT 6.61 21.915 6.9 22.205 ; 
            RECT 9.07 5.835 9.36 6.125 ; 
            RECT 9.07 10.995 9.36 11.285 ; 
            RECT 9.07 16.155 9.36 16.445 ; 
            RECT 9.07 21.915 9.36 22.205 ; 
            RECT 11.53 5.835 11.82 6.125 ; 
            RECT 11.53 10.995 11.82 11.285 ; 
            RECT 11.53 16.155 11.82 16.445 ; 
            RECT 11.53 21.915 11.82 22.205 ; 
            RECT 13.99 1.225 14.28 1.515 ; 
            RECT 13.99 5.835 14.28 6.125 ; 
            RECT 13.99 6.385 14.28 6.675 ; 
            RECT 13.99 10.995 14.28 11.285 ; 
            RECT 13.99 11.545 14.28 11.835 ; 
            RECT 13.99 16.155 14.28 16.445 ; 
            RECT 13.99 16.705 14.28 16.995 ; 
            RECT 13.99 21.915 14.28 22.205 ; 
            RECT 16.45 5.835 16.74 6.125 ; 
            RECT 16.45 10.995 16.74 11.285 ; 
            RECT 16.45 16.155 16.74 16.445 ; 
            RECT 16.45 21.915 16.74 22.205 ; 
            RECT 4.625 3.805 4.915 4.095 ; 
            RECT 4.625 8.965 4.915 9.255 ; 
            RECT 4.625 14.125 4.915 14.415 ; 
            RECT 4.625 19.885 4.915 20.175 ; 
        LAYER Metal2 ;
            RECT 5.1 3.255 5.39 3.545 ; 
            RECT 5.145 3.3 5.345 5.28 ; 
            RECT 5.1 5.035 5.795 5.325 ; 
            RECT 5.505 5.035 5.795 5.325 ; 
            RECT 7.56 3.255 7.85 3.545 ; 
            RECT 7.605 3.3 7.805 5.28 ; 
            RECT 7.56 5.035 8.255 5.325 ; 
            RECT 7.965 5.035 8.255 5.325 ; 
            RECT 10.02 3.255 10.31 3.545 ; 
            RECT 10.065 3.3 10.265 5.28 ; 
            RECT 10.02 5.035 10.715 5.325 ; 
            RECT 10.425 5.035 10.715 5.325 ; 
            RECT 12.48 3.255 12.77 3.545 ; 
            RECT 12.525 3.3 12.725 5.28 ; 
            RECT 12.48 5.035 13.175 5.325 ; 
            RECT 12.885 5.035 13.175 5.325 ; 
            RECT 14.94 3.255 15.23 3.545 ; 
            RECT 14.985 3.3 15.185 5.28 ; 
            RECT 14.94 5.035 15.635 5.325 ; 
            RECT 15.345 5.035 15.635 5.325 ; 
            RECT 17.4 3.255 17.69 3.545 ; 
            RECT 17.445 3.3 17.645 5.28 ; 
            RECT 17.4 5.035 18.095 5.325 ; 
            RECT 17.805 5.035 18.095 5.325 ; 
            RECT 5.1 8.415 5.39 8.705 ; 
            RECT 5.145 8.46 5.345 10.44 ; 
            RECT 5.1 10.195 5.795 10.485 ; 
            RECT 5.505 10.195 5.795 10.485 ; 
            RECT 7.56 8.415 7.85 8.705 ; 
            RECT 7.605 8.46 7.805 10.44 ; 
            RECT 7.56 10.195 8.255 10.485 ; 
            RECT 7.965 10.195 8.255 10.485 ; 
            RECT 10.02 8.415 10.31 8.705 ; 
            RECT 10.065 8.46 10.265 10.44 ; 
            RECT 10.02 10.195 10.715 10.485 ; 
            RECT 10.425 10.195 10.715 10.485 ; 
            RECT 12.48 8.415 12.77 8.705 ; 
            RECT 12.525 8.46 12.725 10.44 ; 
            RECT 12.48 10.195 13.175 10.485 ; 
            RECT 12.885 10.195 13.175 10.485 ; 
            RECT 14.94 8.415 15.23 8.705 ; 
            RECT 14.985 8.46 15.185 10.44 ; 
            RECT 14.94 10.195 15.635 10.485 ; 
            RECT 15.345 10.195 15.635 10.485 ; 
            RECT 17.4 8.415 17.69 8.705 ; 
            RECT 17.445 8.46 17.645 10.44 ; 
            RECT 17.4 10.195 18.095 10.485 ; 
            RECT 17.805 10.195 18.095 10.485 ; 
            RECT 5.1 13.575 5.39 13.865 ; 
            RECT 5.145 13.62 5.345 15.6 ; 
            RECT 5.1 15.355 5.795 15.645 ; 
            RECT 5.505 15.355 5.795 15.645 ; 
            RECT 7.56 13.575 7.85 13.865 ; 
            RECT 7.605 13.62 7.805 15.6 ; 
            RECT 7.56 15.355 8.255 15.645 ; 
            RECT 7.965 15.355 8.255 15.645 ; 
            RECT 10.02 13.575 10.31 13.865 ; 
            RECT 10.065 13.62 10.265 15.6 ; 
            RECT 10.02 15.355 10.715 15.645 ; 
            RECT 10.425 15.355 10.715 15.645 ; 
            RECT 12.48 13.575 12.77 13.865 ; 
            RECT 12.525 13.62 12.725 15.6 ; 
            RECT 12.48 15.355 13.175 15.645 ; 
            RECT 12.885 15.355 13.175 15.645 ; 
            RECT 14.94 13.575 15.23 13.865 ; 
            RECT 14.985 13.62 15.185 15.6 ; 
            RECT 14.94 15.355 15.635 15.645 ; 
            RECT 15.345 15.355 15.635 15.645 ; 
            RECT 17.4 13.575 17.69 13.865 ; 
            RECT 17.445 13.62 17.645 15.6 ; 
            RECT 17.4 15.355 18.095 15.645 ; 
            RECT 17.805 15.355 18.095 15.645 ; 
            RECT 5.1 18.735 5.39 19.025 ; 
            RECT 5.145 18.78 5.345 21.36 ; 
            RECT 5.1 21.115 5.795 21.405 ; 
            RECT 5.505 21.115 5.795 21.405 ; 
            RECT 7.56 18.735 7.85 19.025 ; 
            RECT 7.605 18.78 7.805 21.36 ; 
            RECT 7.56 21.115 8.255 21.405 ; 
            RECT 7.965 21.115 8.255 21.405 ; 
            RECT 10.02 18.735 10.31 19.025 ; 
            RECT 10.065 18.78 10.265 21.36 ; 
            RECT 10.02 21.115 10.715 21.405 ; 
            RECT 10.425 21.115 10.715 21.405 ; 
            RECT 12.48 18.735 12.77 19.025 ; 
            RECT 12.525 18.78 12.725 21.36 ; 
            RECT 12.48 21.115 13.175 21.405 ; 
            RECT 12.885 21.115 13.175 21.405 ; 
            RECT 14.94 18.735 15.23 19.025 ; 
            RECT 14.985 18.78 15.185 21.36 ; 
            RECT 14.94 21.115 15.635 21.405 ; 
            RECT 15.345 21.115 15.635 21.405 ; 
            RECT 17.4 18.735 17.69 19.025 ; 
            RECT 17.445 18.78 17.645 21.36 ; 
            RECT 17.4 21.115 18.095 21.405 ; 
            RECT 17.805 21.115 18.095 21.405 ; 
            RECT 4.15 5.835 4.44 6.125 ; 
            RECT 4.15 10.995 4.44 11.285 ; 
            RECT 4.15 16.155 4.44 16.445 ; 
            RECT 4.15 21.915 4.44 22.205 ; 
            RECT 4.195 5.88 4.395 23.68 ; 
            RECT 4.15 23.435 4.44 23.725 ; 
            RECT 6.61 1.225 6.9 1.515 ; 
            RECT 6.61 5.835 6.9 6.125 ; 
            RECT 6.61 6.385 6.9 6.675 ; 
            RECT 6.61 10.995 6.9 11.285 ; 
            RECT 6.61 11.545 6.9 11.835 ; 
            RECT 6.61 16.155 6.9 16.445 ; 
            RECT 6.61 16.705 6.9 16.995 ; 
            RECT 6.61 21.915 6.9 22.205 ; 
            RECT 6.655 1.27 6.855 23.08 ; 
            RECT 6.61 22.835 6.9 23.125 ; 
            RECT 9.07 5.835 9.36 6.125 ; 
            RECT 9.07 10.995 9.36 11.285 ; 
            RECT 9.07 16.155 9.36 16.445 ; 
            RECT 9.07 21.915 9.36 22.205 ; 
            RECT 9.115 5.88 9.315 23.68 ; 
            RECT 9.07 23.435 9.36 23.725 ; 
            RECT 11.53 5.835 11.82 6.125 ; 
            RECT 11.53 10.995 11.82 11.285 ; 
            RECT 11.53 16.155 11.82 16.445 ; 
            RECT 11.53 21.915 11.82 22.205 ; 
            RECT 11.575 5.88 11.775 23.68 ; 
            RECT 11.53 23.435 11.82 23.725 ; 
            RECT 13.99 1.225 14.28 1.515 ; 
            RECT 13.99 5.835 14.28 6.125 ; 
            RECT 13.99 6.385 14.28 6.675 ; 
            RECT 13.99 10.995 14.28 11.285 ; 
            RECT 13.99 11.545 14.28 11.835 ; 
            RECT 13.99 16.155 14.28 16.445 ; 
            RECT 13.99 16.705 14.28 16.995 ; 
            RECT 13.99 21.915 14.28 22.205 ; 
            RECT 14.035 1.27 14.235 23.08 ; 
            RECT 13.99 22.835 14.28 23.125 ; 
            RECT 16.45 5.835 16.74 6.125 ; 
            RECT 16.45 10.995 16.74 11.285 ; 
            RECT 16.45 16.155 16.74 16.445 ; 
            RECT 16.45 21.915 16.74 22.205 ; 
            RECT 16.495 5.88 16.695 23.68 ; 
            RECT 16.45 23.435 16.74 23.725 ; 
            RECT 4.625 3.805 4.915 4.095 ; 
            RECT 4.625 8.965 4.915 9.255 ; 
            RECT 4.625 14.125 4.915 14.415 ; 
            RECT 4.625 19.885 4.915 20.175 ; 
            RECT 4.67 3.85 4.87 20.13 ; 
        LAYER Metal3 ;
            RECT 4.15 23.435 4.44 23.725 ; 
            RECT 6.61 22.835 6.9 23.125 ; 
            RECT 9.07 23.435 9.36 23.725 ; 
            RECT 11.53 23.435 11.82 23.725 ; 
            RECT 13.99 22.835 14.28 23.125 ; 
            RECT 16.45 23.435 16.74 23.725 ; 
            RECT 4.195 22.88 16.695 23.08 ; 
            RECT 4.195 23.48 16.695 23.68 ; 
    END 
END pmirror_4x2 
END LIBRARY 

