# pmirror_4x1: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO pmirror_4x1 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 14.46 BY 23.725 ;
    PIN IREF 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.74 1.24 5.8 1.5 ; 
                RECT 6.2 1.24 8.26 1.5 ; 
                RECT 8.66 1.24 10.72 1.5 ; 
                RECT 6.2 5.88 8.26 6.08 ; 
                RECT 3.74 6.4 5.8 6.66 ; 
                RECT 6.2 6.4 8.26 6.66 ; 
                RECT 8.66 6.4 10.72 6.66 ; 
                RECT 6.2 11.04 8.26 11.24 ; 
                RECT 3.74 11.56 5.8 11.82 ; 
                RECT 6.2 11.56 8.26 11.82 ; 
                RECT 8.66 11.56 10.72 11.82 ; 
                RECT 6.2 16.2 8.26 16.4 ; 
                RECT 3.74 16.72 5.8 16.98 ; 
                RECT 6.2 16.72 8.26 16.98 ; 
                RECT 8.66 16.72 10.72 16.98 ; 
                RECT 6.2 21.96 8.26 22.16 ; 
        END 
    END IREF 
    PIN OUT1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.74 5.88 5.8 6.08 ; 
                RECT 8.66 5.88 10.72 6.08 ; 
                RECT 3.74 11.04 5.8 11.24 ; 
                RECT 8.66 11.04 10.72 11.24 ; 
                RECT 3.74 16.2 5.8 16.4 ; 
                RECT 8.66 16.2 10.72 16.4 ; 
                RECT 3.74 21.96 5.8 22.16 ; 
                RECT 8.66 21.96 10.72 22.16 ; 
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
                RECT 3.74 8.98 5.8 9.24 ; 
                RECT 6.2 8.98 8.26 9.24 ; 
                RECT 8.66 8.98 10.72 9.24 ; 
                RECT 3.74 14.14 5.8 14.4 ; 
                RECT 6.2 14.14 8.26 14.4 ; 
                RECT 8.66 14.14 10.72 14.4 ; 
                RECT 3.74 19.9 5.8 20.16 ; 
                RECT 6.2 19.9 8.26 20.16 ; 
                RECT 8.66 19.9 10.72 20.16 ; 
        END 
    END VCASC 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.62 0.64 13.84 0.9 ; 
                RECT 0.62 19.3 13.84 19.56 ; 
                RECT 0.62 0.62 0.88 22.16 ; 
                RECT 13.58 0.62 13.84 22.16 ; 
                RECT 3.74 1.7 5.8 1.9 ; 
                RECT 6.2 1.7 8.26 1.9 ; 
                RECT 8.66 1.7 10.72 1.9 ; 
                RECT 3.74 6.86 5.8 7.06 ; 
                RECT 6.2 6.86 8.26 7.06 ; 
                RECT 8.66 6.86 10.72 7.06 ; 
                RECT 3.74 12.02 5.8 12.22 ; 
                RECT 6.2 12.02 8.26 12.22 ; 
                RECT 8.66 12.02 10.72 12.22 ; 
                RECT 3.74 17.18 5.8 17.38 ; 
                RECT 6.2 17.18 8.26 17.38 ; 
                RECT 8.66 17.18 10.72 17.38 ; 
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
            RECT 11.12 1.7 13.18 1.9 ; 
            RECT 11.12 1.24 13.18 1.5 ; 
            RECT 13.18 3.3 13.84 3.5 ; 
            RECT 13.18 1.7 13.84 1.9 ; 
            RECT 13.18 1.24 13.84 1.5 ; 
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
            RECT 11.12 5.88 13.18 6.08 ; 
            RECT 11.12 4.28 13.18 4.48 ; 
            RECT 11.12 3.82 13.18 4.08 ; 
            RECT 13.18 5.88 13.84 6.08 ; 
            RECT 13.18 4.28 13.84 4.48 ; 
            RECT 13.18 3.82 13.84 4.08 ; 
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
            RECT 11.12 6.86 13.18 7.06 ; 
            RECT 11.12 6.4 13.18 6.66 ; 
            RECT 13.18 8.46 13.84 8.66 ; 
            RECT 13.18 6.86 13.84 7.06 ; 
            RECT 13.18 6.4 13.84 6.66 ; 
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
            RECT 11.12 11.04 13.18 11.24 ; 
            RECT 11.12 9.44 13.18 9.64 ; 
            RECT 11.12 8.98 13.18 9.24 ; 
            RECT 13.18 11.04 13.84 11.24 ; 
            RECT 13.18 9.44 13.84 9.64 ; 
            RECT 13.18 8.98 13.84 9.24 ; 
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
            RECT 11.12 12.02 13.18 12.22 ; 
            RECT 11.12 11.56 13.18 11.82 ; 
            RECT 13.18 13.62 13.84 13.82 ; 
            RECT 13.18 12.02 13.84 12.22 ; 
            RECT 13.18 11.56 13.84 11.82 ; 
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
            RECT 11.12 16.2 13.18 16.4 ; 
            RECT 11.12 14.6 13.18 14.8 ; 
            RECT 11.12 14.14 13.18 14.4 ; 
            RECT 13.18 16.2 13.84 16.4 ; 
            RECT 13.18 14.6 13.84 14.8 ; 
            RECT 13.18 14.14 13.84 14.4 ; 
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
            RECT 11.12 17.18 13.18 17.38 ; 
            RECT 11.12 16.72 13.18 16.98 ; 
            RECT 13.18 18.78 13.84 18.98 ; 
            RECT 13.18 17.18 13.84 17.38 ; 
            RECT 13.18 16.72 13.84 16.98 ; 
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
            RECT 11.12 21.96 13.18 22.16 ; 
            RECT 11.12 20.36 13.18 20.56 ; 
            RECT 11.12 19.9 13.18 20.16 ; 
            RECT 13.18 21.96 13.84 22.16 ; 
            RECT 13.18 20.36 13.84 20.56 ; 
            RECT 13.18 19.9 13.84 20.16 ; 
            RECT 1.28 1.7 13.18 1.9 ; 
            RECT 3.74 1.24 10.72 1.5 ; 
            RECT 3.74 3.82 10.72 4.08 ; 
            RECT 1.28 6.86 13.18 7.06 ; 
            RECT 3.74 6.4 10.72 6.66 ; 
            RECT 3.74 8.98 10.72 9.24 ; 
            RECT 1.28 12.02 13.18 12.22 ; 
            RECT 3.74 11.56 10.72 11.82 ; 
            RECT 3.74 14.14 10.72 14.4 ; 
            RECT 1.28 17.18 13.18 17.38 ; 
            RECT 3.74 16.72 10.72 16.98 ; 
            RECT 3.74 19.9 10.72 20.16 ; 
            RECT 5.1 3.255 5.39 3.545 ; 
            RECT 5.505 5.035 5.795 5.325 ; 
            RECT 7.56 3.255 7.85 3.545 ; 
            RECT 7.965 5.035 8.255 5.325 ; 
            RECT 10.02 3.255 10.31 3.545 ; 
            RECT 10.425 5.035 10.715 5.325 ; 
            RECT 5.1 8.415 5.39 8.705 ; 
            RECT 5.505 10.195 5.795 10.485 ; 
            RECT 7.56 8.415 7.85 8.705 ; 
            RECT 7.965 10.195 8.255 10.485 ; 
            RECT 10.02 8.415 10.31 8.705 ; 
            RECT 10.425 10.195 10.715 10.485 ; 
            RECT 5.1 13.575 5.39 13.865 ; 
            RECT 5.505 15.355 5.795 15.645 ; 
            RECT 7.56 13.575 7.85 13.865 ; 
            RECT 7.965 15.355 8.255 15.645 ; 
            RECT 10.02 13.575 10.31 13.865 ; 
            RECT 10.425 15.355 10.715 15.645 ; 
            RECT 5.1 18.735 5.39 19.025 ; 
            RECT 5.505 21.115 5.795 21.405 ; 
            RECT 7.56 18.735 7.85 19.025 ; 
            RECT 7.965 21.115 8.255 21.405 ; 
            RECT 10.02 18.735 10.31 19.025 ; 
            RECT 10.425 21.115 10.715 21.405 ; 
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
            RECT 4.625 3.805 4.915 4.095 ; 
            RECT 4.625 8.965 4.915 9.255 ; 
            RECT 4.625 14.125 4.915 14.415 ; 
            RECT 4.625 19.885 4.915 20.175 ; 
            RECT 4.67 3.85 4.87 20.13 ; 
        LAYER Metal3 ;
            RECT 4.15 23.435 4.44 23.725 ; 
            RECT 6.61 22.835 6.9 23.125 ; 
            RECT 9.07 23.435 9.36 23.725 ; 
            RECT 4.195 22.88 9.315 23.08 ; 
            RECT 4.195 23.48 9.315 23.68 ; 
    END 
END pmirror_4x1 
END LIBRARY 

