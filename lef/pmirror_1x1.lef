# pmirror_1x1: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO pmirror_1x1 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 14.46 BY 7.645 ;
    PIN IREF 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.74 1.24 5.8 1.5 ; 
                RECT 6.2 1.24 8.26 1.5 ; 
                RECT 8.66 1.24 10.72 1.5 ; 
                RECT 6.2 5.88 8.26 6.08 ; 
        END 
    END IREF 
    PIN OUT1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.74 5.88 5.8 6.08 ; 
                RECT 8.66 5.88 10.72 6.08 ; 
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
        END 
    END VCASC 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.62 0.64 13.84 0.9 ; 
                RECT 0.62 0.62 0.88 6.08 ; 
                RECT 13.58 0.62 13.84 6.08 ; 
                RECT 3.74 1.7 5.8 1.9 ; 
                RECT 6.2 1.7 8.26 1.9 ; 
                RECT 8.66 1.7 10.72 1.9 ; 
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
            RECT 1.28 1.7 13.18 1.9 ; 
            RECT 3.74 1.24 10.72 1.5 ; 
            RECT 3.74 3.82 10.72 4.08 ; 
            RECT 5.1 3.255 5.39 3.545 ; 
            RECT 5.505 5.035 5.795 5.325 ; 
            RECT 7.56 3.255 7.85 3.545 ; 
            RECT 7.965 5.035 8.255 5.325 ; 
            RECT 10.02 3.255 10.31 3.545 ; 
            RECT 10.425 5.035 10.715 5.325 ; 
            RECT 4.15 5.835 4.44 6.125 ; 
            RECT 6.61 1.225 6.9 1.515 ; 
            RECT 6.61 5.835 6.9 6.125 ; 
            RECT 9.07 5.835 9.36 6.125 ; 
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
            RECT 4.15 5.835 4.44 6.125 ; 
            RECT 4.195 5.88 4.395 7.6 ; 
            RECT 4.15 7.355 4.44 7.645 ; 
            RECT 6.61 1.225 6.9 1.515 ; 
            RECT 6.61 5.835 6.9 6.125 ; 
            RECT 6.655 1.27 6.855 7 ; 
            RECT 6.61 6.755 6.9 7.045 ; 
            RECT 9.07 5.835 9.36 6.125 ; 
            RECT 9.115 5.88 9.315 7.6 ; 
            RECT 9.07 7.355 9.36 7.645 ; 
        LAYER Metal3 ;
            RECT 4.15 7.355 4.44 7.645 ; 
            RECT 6.61 6.755 6.9 7.045 ; 
            RECT 9.07 7.355 9.36 7.645 ; 
            RECT 4.195 6.8 9.315 7 ; 
            RECT 4.195 7.4 9.315 7.6 ; 
    END 
END pmirror_1x1 
END LIBRARY 

