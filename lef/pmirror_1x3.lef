# pmirror_1x3: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO pmirror_1x3 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 29.22 BY 7.645 ;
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
                RECT 18.5 1.24 20.56 1.5 ; 
                RECT 20.96 1.24 23.02 1.5 ; 
                RECT 23.42 1.24 25.48 1.5 ; 
                RECT 6.2 5.88 8.26 6.08 ; 
                RECT 13.58 5.88 15.64 6.08 ; 
                RECT 20.96 5.88 23.02 6.08 ; 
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
                RECT 18.5 5.88 20.56 6.08 ; 
                RECT 23.42 5.88 25.48 6.08 ; 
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
                RECT 18.5 3.82 20.56 4.08 ; 
                RECT 20.96 3.82 23.02 4.08 ; 
                RECT 23.42 3.82 25.48 4.08 ; 
        END 
    END VCASC 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.62 0.64 28.6 0.9 ; 
                RECT 0.62 0.62 0.88 6.08 ; 
                RECT 28.34 0.62 28.6 6.08 ; 
                RECT 3.74 1.7 5.8 1.9 ; 
                RECT 6.2 1.7 8.26 1.9 ; 
                RECT 8.66 1.7 10.72 1.9 ; 
                RECT 11.12 1.7 13.18 1.9 ; 
                RECT 13.58 1.7 15.64 1.9 ; 
                RECT 16.04 1.7 18.1 1.9 ; 
                RECT 18.5 1.7 20.56 1.9 ; 
                RECT 20.96 1.7 23.02 1.9 ; 
                RECT 23.42 1.7 25.48 1.9 ; 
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
            RECT 21.03 1.9 21.19 3.07 ; 
            RECT 21.91 2.13 22.07 3.3 ; 
            RECT 22.79 1.9 22.95 3.07 ; 
            RECT 20.96 3.3 23.02 3.5 ; 
            RECT 23.49 1.9 23.65 3.07 ; 
            RECT 24.37 2.13 24.53 3.3 ; 
            RECT 25.25 1.9 25.41 3.07 ; 
            RECT 23.42 3.3 25.48 3.5 ; 
            RECT 25.95 1.9 26.11 3.07 ; 
            RECT 26.83 2.13 26.99 3.3 ; 
            RECT 27.71 1.9 27.87 3.07 ; 
            RECT 25.88 3.3 27.94 3.5 ; 
            RECT 25.88 1.7 27.94 1.9 ; 
            RECT 25.88 1.24 27.94 1.5 ; 
            RECT 27.94 3.3 28.6 3.5 ; 
            RECT 27.94 1.7 28.6 1.9 ; 
            RECT 27.94 1.24 28.6 1.5 ; 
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
            RECT 18.5 4.28 20.56 4.48 ; 
            RECT 21.03 4.48 21.19 5.65 ; 
            RECT 21.91 4.71 22.07 5.88 ; 
            RECT 22.79 4.48 22.95 5.65 ; 
            RECT 20.96 4.28 23.02 4.48 ; 
            RECT 23.49 4.48 23.65 5.65 ; 
            RECT 24.37 4.71 24.53 5.88 ; 
            RECT 25.25 4.48 25.41 5.65 ; 
            RECT 23.42 4.28 25.48 4.48 ; 
            RECT 25.95 4.48 26.11 5.65 ; 
            RECT 26.83 4.71 26.99 5.88 ; 
            RECT 27.71 4.48 27.87 5.65 ; 
            RECT 25.88 5.88 27.94 6.08 ; 
            RECT 25.88 4.28 27.94 4.48 ; 
            RECT 25.88 3.82 27.94 4.08 ; 
            RECT 27.94 5.88 28.6 6.08 ; 
            RECT 27.94 4.28 28.6 4.48 ; 
            RECT 27.94 3.82 28.6 4.08 ; 
            RECT 1.28 1.7 27.94 1.9 ; 
            RECT 3.74 1.24 25.48 1.5 ; 
            RECT 3.74 3.82 25.48 4.08 ; 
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
            RECT 19.86 3.255 20.15 3.545 ; 
            RECT 20.265 5.035 20.555 5.325 ; 
            RECT 22.32 3.255 22.61 3.545 ; 
            RECT 22.725 5.035 23.015 5.325 ; 
            RECT 24.78 3.255 25.07 3.545 ; 
            RECT 25.185 5.035 25.475 5.325 ; 
            RECT 4.15 5.835 4.44 6.125 ; 
            RECT 6.61 1.225 6.9 1.515 ; 
            RECT 6.61 5.835 6.9 6.125 ; 
            RECT 9.07 5.835 9.36 6.125 ; 
            RECT 11.53 5.835 11.82 6.125 ; 
            RECT 13.99 1.225 14.28 1.515 ; 
            RECT 13.99 5.835 14.28 6.125 ; 
            RECT 16.45 5.835 16.74 6.125 ; 
            RECT 18.91 5.835 19.2 6.125 ; 
            RECT 21.37 1.225 21.66 1.515 ; 
            RECT 21.37 5.835 21.66 6.125 ; 
            RECT 23.83 5.835 24.12 6.125 ; 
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
            RECT 19.86 3.255 20.15 3.545 ; 
            RECT 19.905 3.3 20.105 5.28 ; 
            RECT 19.86 5.035 20.555 5.325 ; 
            RECT 20.265 5.035 20.555 5.325 ; 
            RECT 22.32 3.255 22.61 3.545 ; 
            RECT 22.365 3.3 22.565 5.28 ; 
            RECT 22.32 5.035 23.015 5.325 ; 
            RECT 22.725 5.035 23.015 5.325 ; 
            RECT 24.78 3.255 25.07 3.545 ; 
            RECT 24.825 3.3 25.025 5.28 ; 
            RECT 24.78 5.035 25.475 5.325 ; 
            RECT 25.185 5.035 25.475 5.325 ; 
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
            RECT 11.53 5.835 11.82 6.125 ; 
            RECT 11.575 5.88 11.775 7.6 ; 
            RECT 11.53 7.355 11.82 7.645 ; 
            RECT 13.99 1.225 14.28 1.515 ; 
            RECT 13.99 5.835 14.28 6.125 ; 
            RECT 14.035 1.27 14.235 7 ; 
            RECT 13.99 6.755 14.28 7.045 ; 
            RECT 16.45 5.835 16.74 6.125 ; 
            RECT 16.495 5.88 16.695 7.6 ; 
            RECT 16.45 7.355 16.74 7.645 ; 
            RECT 18.91 5.835 19.2 6.125 ; 
            RECT 18.955 5.88 19.155 7.6 ; 
            RECT 18.91 7.355 19.2 7.645 ; 
            RECT 21.37 1.225 21.66 1.515 ; 
            RECT 21.37 5.835 21.66 6.125 ; 
            RECT 21.415 1.27 21.615 7 ; 
            RECT 21.37 6.755 21.66 7.045 ; 
            RECT 23.83 5.835 24.12 6.125 ; 
            RECT 23.875 5.88 24.075 7.6 ; 
            RECT 23.83 7.355 24.12 7.645 ; 
        LAYER Metal3 ;
            RECT 4.15 7.355 4.44 7.645 ; 
            RECT 6.61 6.755 6.9 7.045 ; 
            RECT 9.07 7.355 9.36 7.645 ; 
            RECT 11.53 7.355 11.82 7.645 ; 
            RECT 13.99 6.755 14.28 7.045 ; 
            RECT 16.45 7.355 16.74 7.645 ; 
            RECT 18.91 7.355 19.2 7.645 ; 
            RECT 21.37 6.755 21.66 7.045 ; 
            RECT 23.83 7.355 24.12 7.645 ; 
            RECT 4.195 6.8 24.075 7 ; 
            RECT 4.195 7.4 24.075 7.6 ; 
    END 
END pmirror_1x3 
END LIBRARY 

