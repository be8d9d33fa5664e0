# pmirror_2x1: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO pmirror_2x1 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 14.46 BY 12.805 ;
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
        END 
    END VCASC 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.62 0.64 13.84 0.9 ; 
                RECT 0.62 0.62 0.88 11.24 ; 
                RECT 13.58 0.62 13.84 11.24 ; 
                RECT 3.74 1.7 5.8 1.9 ; 
                RECT 6.2 1.7 8.26 1.9 ; 
                RECT 8.66 1.7 10.72 1.9 ; 
                RECT 3.74 6.86 5.8 7.06 ; 
                RECT 6.2 6.86 8.26 7.06 ; 
                RECT 8.66 6.86 10.72 7.06 ; 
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
            RECT 1.28 1.7 13.18 1.9 ; 
            RECT 3.74 1.24 10.72 1.5 ; 
            RECT 3.74 3.82 10.72 4.08 ; 
            RECT 1.28 6.86 13.18 7.06 ; 
            RECT 3.74 6.4 10.72 6.66 ; 
            RECT 3.74 8.98 10.72 9.24 ; 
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
            RECT 4.15 5.835 4.44 6.125 ; 
            RECT 4.15 10.995 4.44 11.285 ; 
            RECT 6.61 1.225 6.9 1.515 ; 
            RECT 6.61 5.835 6.9 6.125 ; 
            RECT 6.61 6.385 6.9 6.675 ; 
            RECT 6.61 10.995 6.9 11.285 ; 
            RECT 9.07 5.835 9.36 6.125 ; 
            RECT 9.07 10.995 9.36 11.285 ; 
            RECT 4.625 3.805 4.915 4.095 ; 
            RECT 4.625 8.965 4.915 9.255 ; 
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
            RECT 4.15 5.835 4.44 6.125 ; 
            RECT 4.15 10.995 4.44 11.285 ; 
            RECT 4.195 5.88 4.395 12.76 ; 
            RECT 4.15 12.515 4.44 12.805 ; 
            RECT 6.61 1.225 6.9 1.515 ; 
            RECT 6.61 5.835 6.9 6.125 ; 
            RECT 6.61 6.385 6.9 6.675 ; 
            RECT 6.61 10.995 6.9 11.285 ; 
            RECT 6.655 1.27 6.855 12.16 ; 
            RECT 6.61 11.915 6.9 12.205 ; 
            RECT 9.07 5.835 9.36 6.125 ; 
            RECT 9.07 10.995 9.36 11.285 ; 
            RECT 9.115 5.88 9.315 12.76 ; 
            RECT 9.07 12.515 9.36 12.805 ; 
            RECT 4.625 3.805 4.915 4.095 ; 
            RECT 4.625 8.965 4.915 9.255 ; 
            RECT 4.67 3.85 4.87 9.21 ; 
        LAYER Metal3 ;
            RECT 4.15 12.515 4.44 12.805 ; 
            RECT 6.61 11.915 6.9 12.205 ; 
            RECT 9.07 12.515 9.36 12.805 ; 
            RECT 4.195 11.96 9.315 12.16 ; 
            RECT 4.195 12.56 9.315 12.76 ; 
    END 
END pmirror_2x1 
END LIBRARY 

