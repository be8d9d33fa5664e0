# nmirror_2x2: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO nmirror_2x2 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 21.4 BY 12.365 ;
    PIN IREF 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.52 1.02 5.58 1.28 ; 
                RECT 5.98 1.02 8.04 1.28 ; 
                RECT 8.44 1.02 10.5 1.28 ; 
                RECT 10.9 1.02 12.96 1.28 ; 
                RECT 13.36 1.02 15.42 1.28 ; 
                RECT 15.82 1.02 17.88 1.28 ; 
                RECT 5.98 5.66 8.04 5.86 ; 
                RECT 13.36 5.66 15.42 5.86 ; 
                RECT 3.52 6.18 5.58 6.44 ; 
                RECT 5.98 6.18 8.04 6.44 ; 
                RECT 8.44 6.18 10.5 6.44 ; 
                RECT 10.9 6.18 12.96 6.44 ; 
                RECT 13.36 6.18 15.42 6.44 ; 
                RECT 15.82 6.18 17.88 6.44 ; 
                RECT 5.98 10.82 8.04 11.02 ; 
                RECT 13.36 10.82 15.42 11.02 ; 
        END 
    END IREF 
    PIN OUT1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.52 5.66 5.58 5.86 ; 
                RECT 8.44 5.66 10.5 5.86 ; 
                RECT 10.9 5.66 12.96 5.86 ; 
                RECT 15.82 5.66 17.88 5.86 ; 
                RECT 3.52 10.82 5.58 11.02 ; 
                RECT 8.44 10.82 10.5 11.02 ; 
                RECT 10.9 10.82 12.96 11.02 ; 
                RECT 15.82 10.82 17.88 11.02 ; 
        END 
    END OUT1 
    PIN VCASC 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.52 3.6 5.58 3.86 ; 
                RECT 5.98 3.6 8.04 3.86 ; 
                RECT 8.44 3.6 10.5 3.86 ; 
                RECT 10.9 3.6 12.96 3.86 ; 
                RECT 13.36 3.6 15.42 3.86 ; 
                RECT 15.82 3.6 17.88 3.86 ; 
                RECT 3.52 8.76 5.58 9.02 ; 
                RECT 5.98 8.76 8.04 9.02 ; 
                RECT 8.44 8.76 10.5 9.02 ; 
                RECT 10.9 8.76 12.96 9.02 ; 
                RECT 13.36 8.76 15.42 9.02 ; 
                RECT 15.82 8.76 17.88 9.02 ; 
        END 
    END VCASC 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.4 0.42 21 0.68 ; 
                RECT 0.4 0.4 0.66 11.02 ; 
                RECT 20.74 0.4 21 11.02 ; 
                RECT 3.52 1.48 5.58 1.68 ; 
                RECT 5.98 1.48 8.04 1.68 ; 
                RECT 8.44 1.48 10.5 1.68 ; 
                RECT 10.9 1.48 12.96 1.68 ; 
                RECT 13.36 1.48 15.42 1.68 ; 
                RECT 15.82 1.48 17.88 1.68 ; 
                RECT 3.52 6.64 5.58 6.84 ; 
                RECT 5.98 6.64 8.04 6.84 ; 
                RECT 8.44 6.64 10.5 6.84 ; 
                RECT 10.9 6.64 12.96 6.84 ; 
                RECT 13.36 6.64 15.42 6.84 ; 
                RECT 15.82 6.64 17.88 6.84 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 1.13 1.68 1.29 2.85 ; 
            RECT 2.01 1.91 2.17 3.08 ; 
            RECT 2.89 1.68 3.05 2.85 ; 
            RECT 1.06 3.08 3.12 3.28 ; 
            RECT 1.06 1.48 3.12 1.68 ; 
            RECT 1.06 1.02 3.12 1.28 ; 
            RECT 0.4 3.08 1.06 3.28 ; 
            RECT 0.4 1.48 1.06 1.68 ; 
            RECT 0.4 1.02 1.06 1.28 ; 
            RECT 3.59 1.68 3.75 2.85 ; 
            RECT 4.47 1.91 4.63 3.08 ; 
            RECT 5.35 1.68 5.51 2.85 ; 
            RECT 3.52 3.08 5.58 3.28 ; 
            RECT 6.05 1.68 6.21 2.85 ; 
            RECT 6.93 1.91 7.09 3.08 ; 
            RECT 7.81 1.68 7.97 2.85 ; 
            RECT 5.98 3.08 8.04 3.28 ; 
            RECT 8.51 1.68 8.67 2.85 ; 
            RECT 9.39 1.91 9.55 3.08 ; 
            RECT 10.27 1.68 10.43 2.85 ; 
            RECT 8.44 3.08 10.5 3.28 ; 
            RECT 10.97 1.68 11.13 2.85 ; 
            RECT 11.85 1.91 12.01 3.08 ; 
            RECT 12.73 1.68 12.89 2.85 ; 
            RECT 10.9 3.08 12.96 3.28 ; 
            RECT 13.43 1.68 13.59 2.85 ; 
            RECT 14.31 1.91 14.47 3.08 ; 
            RECT 15.19 1.68 15.35 2.85 ; 
            RECT 13.36 3.08 15.42 3.28 ; 
            RECT 15.89 1.68 16.05 2.85 ; 
            RECT 16.77 1.91 16.93 3.08 ; 
            RECT 17.65 1.68 17.81 2.85 ; 
            RECT 15.82 3.08 17.88 3.28 ; 
            RECT 18.35 1.68 18.51 2.85 ; 
            RECT 19.23 1.91 19.39 3.08 ; 
            RECT 20.11 1.68 20.27 2.85 ; 
            RECT 18.28 3.08 20.34 3.28 ; 
            RECT 18.28 1.48 20.34 1.68 ; 
            RECT 18.28 1.02 20.34 1.28 ; 
            RECT 20.34 3.08 21 3.28 ; 
            RECT 20.34 1.48 21 1.68 ; 
            RECT 20.34 1.02 21 1.28 ; 
            RECT 1.13 4.26 1.29 5.43 ; 
            RECT 2.01 4.49 2.17 5.66 ; 
            RECT 2.89 4.26 3.05 5.43 ; 
            RECT 1.06 5.66 3.12 5.86 ; 
            RECT 1.06 4.06 3.12 4.26 ; 
            RECT 1.06 3.6 3.12 3.86 ; 
            RECT 0.4 5.66 1.06 5.86 ; 
            RECT 0.4 4.06 1.06 4.26 ; 
            RECT 0.4 3.6 1.06 3.86 ; 
            RECT 3.59 4.26 3.75 5.43 ; 
            RECT 4.47 4.49 4.63 5.66 ; 
            RECT 5.35 4.26 5.51 5.43 ; 
            RECT 3.52 4.06 5.58 4.26 ; 
            RECT 6.05 4.26 6.21 5.43 ; 
            RECT 6.93 4.49 7.09 5.66 ; 
            RECT 7.81 4.26 7.97 5.43 ; 
            RECT 5.98 4.06 8.04 4.26 ; 
            RECT 8.51 4.26 8.67 5.43 ; 
            RECT 9.39 4.49 9.55 5.66 ; 
            RECT 10.27 4.26 10.43 5.43 ; 
            RECT 8.44 4.06 10.5 4.26 ; 
            RECT 10.97 4.26 11.13 5.43 ; 
            RECT 11.85 4.49 12.01 5.66 ; 
            RECT 12.73 4.26 12.89 5.43 ; 
            RECT 10.9 4.06 12.96 4.26 ; 
            RECT 13.43 4.26 13.59 5.43 ; 
            RECT 14.31 4.49 14.47 5.66 ; 
            RECT 15.19 4.26 15.35 5.43 ; 
            RECT 13.36 4.06 15.42 4.26 ; 
            RECT 15.89 4.26 16.05 5.43 ; 
            RECT 16.77 4.49 16.93 5.66 ; 
            RECT 17.65 4.26 17.81 5.43 ; 
            RECT 15.82 4.06 17.88 4.26 ; 
            RECT 18.35 4.26 18.51 5.43 ; 
            RECT 19.23 4.49 19.39 5.66 ; 
            RECT 20.11 4.26 20.27 5.43 ; 
            RECT 18.28 5.66 20.34 5.86 ; 
            RECT 18.28 4.06 20.34 4.26 ; 
            RECT 18.28 3.6 20.34 3.86 ; 
            RECT 20.34 5.66 21 5.86 ; 
            RECT 20.34 4.06 21 4.26 ; 
            RECT 20.34 3.6 21 3.86 ; 
            RECT 1.13 6.84 1.29 8.01 ; 
            RECT 2.01 7.07 2.17 8.24 ; 
            RECT 2.89 6.84 3.05 8.01 ; 
            RECT 1.06 8.24 3.12 8.44 ; 
            RECT 1.06 6.64 3.12 6.84 ; 
            RECT 1.06 6.18 3.12 6.44 ; 
            RECT 0.4 8.24 1.06 8.44 ; 
            RECT 0.4 6.64 1.06 6.84 ; 
            RECT 0.4 6.18 1.06 6.44 ; 
            RECT 3.59 6.84 3.75 8.01 ; 
            RECT 4.47 7.07 4.63 8.24 ; 
            RECT 5.35 6.84 5.51 8.01 ; 
            RECT 3.52 8.24 5.58 8.44 ; 
            RECT 6.05 6.84 6.21 8.01 ; 
            RECT 6.93 7.07 7.09 8.24 ; 
            RECT 7.81 6.84 7.97 8.01 ; 
            RECT 5.98 8.24 8.04 8.44 ; 
            RECT 8.51 6.84 8.67 8.01 ; 
            RECT 9.39 7.07 9.55 8.24 ; 
            RECT 10.27 6.84 10.43 8.01 ; 
            RECT 8.44 8.24 10.5 8.44 ; 
            RECT 10.97 6.84 11.13 8.01 ; 
            RECT 11.85 7.07 12.01 8.24 ; 
            RECT 12.73 6.84 12.89 8.01 ; 
            RECT 10.9 8.24 12.96 8.44 ; 
            RECT 13.43 6.84 13.59 8.01 ; 
            RECT 14.31 7.07 14.47 8.24 ; 
            RECT 15.19 6.84 15.35 8.01 ; 
            RECT 13.36 8.24 15.42 8.44 ; 
            RECT 15.89 6.84 16.05 8.01 ; 
            RECT 16.77 7.07 16.93 8.24 ; 
            RECT 17.65 6.84 17.81 8.01 ; 
            RECT 15.82 8.24 17.88 8.44 ; 
            RECT 18.35 6.84 18.51 8.01 ; 
            RECT 19.23 7.07 19.39 8.24 ; 
            RECT 20.11 6.84 20.27 8.01 ; 
            RECT 18.28 8.24 20.34 8.44 ; 
            RECT 18.28 6.64 20.34 6.84 ; 
            RECT 18.28 6.18 20.34 6.44 ; 
            RECT 20.34 8.24 21 8.44 ; 
            RECT 20.34 6.64 21 6.84 ; 
            RECT 20.34 6.18 21 6.44 ; 
            RECT 1.13 9.42 1.29 10.59 ; 
            RECT 2.01 9.65 2.17 10.82 ; 
            RECT 2.89 9.42 3.05 10.59 ; 
            RECT 1.06 10.82 3.12 11.02 ; 
            RECT 1.06 9.22 3.12 9.42 ; 
            RECT 1.06 8.76 3.12 9.02 ; 
            RECT 0.4 10.82 1.06 11.02 ; 
            RECT 0.4 9.22 1.06 9.42 ; 
            RECT 0.4 8.76 1.06 9.02 ; 
            RECT 3.59 9.42 3.75 10.59 ; 
            RECT 4.47 9.65 4.63 10.82 ; 
            RECT 5.35 9.42 5.51 10.59 ; 
            RECT 3.52 9.22 5.58 9.42 ; 
            RECT 6.05 9.42 6.21 10.59 ; 
            RECT 6.93 9.65 7.09 10.82 ; 
            RECT 7.81 9.42 7.97 10.59 ; 
            RECT 5.98 9.22 8.04 9.42 ; 
            RECT 8.51 9.42 8.67 10.59 ; 
            RECT 9.39 9.65 9.55 10.82 ; 
            RECT 10.27 9.42 10.43 10.59 ; 
            RECT 8.44 9.22 10.5 9.42 ; 
            RECT 10.97 9.42 11.13 10.59 ; 
            RECT 11.85 9.65 12.01 10.82 ; 
            RECT 12.73 9.42 12.89 10.59 ; 
            RECT 10.9 9.22 12.96 9.42 ; 
            RECT 13.43 9.42 13.59 10.59 ; 
            RECT 14.31 9.65 14.47 10.82 ; 
            RECT 15.19 9.42 15.35 10.59 ; 
            RECT 13.36 9.22 15.42 9.42 ; 
            RECT 15.89 9.42 16.05 10.59 ; 
            RECT 16.77 9.65 16.93 10.82 ; 
            RECT 17.65 9.42 17.81 10.59 ; 
            RECT 15.82 9.22 17.88 9.42 ; 
            RECT 18.35 9.42 18.51 10.59 ; 
            RECT 19.23 9.65 19.39 10.82 ; 
            RECT 20.11 9.42 20.27 10.59 ; 
            RECT 18.28 10.82 20.34 11.02 ; 
            RECT 18.28 9.22 20.34 9.42 ; 
            RECT 18.28 8.76 20.34 9.02 ; 
            RECT 20.34 10.82 21 11.02 ; 
            RECT 20.34 9.22 21 9.42 ; 
            RECT 20.34 8.76 21 9.02 ; 
            RECT 1.06 1.48 20.34 1.68 ; 
            RECT 3.52 1.02 17.88 1.28 ; 
            RECT 3.52 3.6 17.88 3.86 ; 
            RECT 1.06 6.64 20.34 6.84 ; 
            RECT 3.52 6.18 17.88 6.44 ; 
            RECT 3.52 8.76 17.88 9.02 ; 
            RECT 4.88 3.035 5.17 3.325 ; 
            RECT 5.285 4.815 5.575 5.105 ; 
            RECT 7.34 3.035 7.63 3.325 ; 
            RECT 7.745 4.815 8.035 5.105 ; 
            RECT 9.8 3.035 10.09 3.325 ; 
            RECT 10.205 4.815 10.495 5.105 ; 
            RECT 12.26 3.035 12.55 3.325 ; 
            RECT 12.665 4.815 12.955 5.105 ; 
            RECT 14.72 3.035 15.01 3.325 ; 
            RECT 15.125 4.815 15.415 5.105 ; 
            RECT 17.18 3.035 17.47 3.325 ; 
            RECT 17.585 4.815 17.875 5.105 ; 
            RECT 4.88 8.195 5.17 8.485 ; 
            RECT 5.285 9.975 5.575 10.265 ; 
            RECT 7.34 8.195 7.63 8.485 ; 
            RECT 7.745 9.975 8.035 10.265 ; 
            RECT 9.8 8.195 10.09 8.485 ; 
            RECT 10.205 9.975 10.495 10.265 ; 
            RECT 12.26 8.195 12.55 8.485 ; 
            RECT 12.665 9.975 12.955 10.265 ; 
            RECT 14.72 8.195 15.01 8.485 ; 
            RECT 15.125 9.975 15.415 10.265 ; 
            RECT 17.18 8.195 17.47 8.485 ; 
            RECT 17.585 9.975 17.875 10.265 ; 
            RECT 3.93 5.615 4.22 5.905 ; 
            RECT 3.93 10.775 4.22 11.065 ; 
            RECT 6.39 1.005 6.68 1.295 ; 
            RECT 6.39 5.615 6.68 5.905 ; 
            RECT 6.39 6.165 6.68 6.455 ; 
            RECT 6.39 10.775 6.68 11.065 ; 
            RECT 8.85 5.615 9.14 5.905 ; 
            RECT 8.85 10.775 9.14 11.065 ; 
            RECT 11.31 5.615 11.6 5.905 ; 
            RECT 11.31 10.775 11.6 11.065 ; 
            RECT 13.77 1.005 14.06 1.295 ; 
            RECT 13.77 5.615 14.06 5.905 ; 
            RECT 13.77 6.165 14.06 6.455 ; 
            RECT 13.77 10.775 14.06 11.065 ; 
            RECT 16.23 5.615 16.52 5.905 ; 
            RECT 16.23 10.775 16.52 11.065 ; 
            RECT 4.405 3.585 4.695 3.875 ; 
            RECT 4.405 8.745 4.695 9.035 ; 
        LAYER Metal2 ;
            RECT 4.88 3.035 5.17 3.325 ; 
            RECT 4.925 3.08 5.125 5.06 ; 
            RECT 4.88 4.815 5.575 5.105 ; 
            RECT 5.285 4.815 5.575 5.105 ; 
            RECT 7.34 3.035 7.63 3.325 ; 
            RECT 7.385 3.08 7.585 5.06 ; 
            RECT 7.34 4.815 8.035 5.105 ; 
            RECT 7.745 4.815 8.035 5.105 ; 
            RECT 9.8 3.035 10.09 3.325 ; 
            RECT 9.845 3.08 10.045 5.06 ; 
            RECT 9.8 4.815 10.495 5.105 ; 
            RECT 10.205 4.815 10.495 5.105 ; 
            RECT 12.26 3.035 12.55 3.325 ; 
            RECT 12.305 3.08 12.505 5.06 ; 
            RECT 12.26 4.815 12.955 5.105 ; 
            RECT 12.665 4.815 12.955 5.105 ; 
            RECT 14.72 3.035 15.01 3.325 ; 
            RECT 14.765 3.08 14.965 5.06 ; 
            RECT 14.72 4.815 15.415 5.105 ; 
            RECT 15.125 4.815 15.415 5.105 ; 
            RECT 17.18 3.035 17.47 3.325 ; 
            RECT 17.225 3.08 17.425 5.06 ; 
            RECT 17.18 4.815 17.875 5.105 ; 
            RECT 17.585 4.815 17.875 5.105 ; 
            RECT 4.88 8.195 5.17 8.485 ; 
            RECT 4.925 8.24 5.125 10.22 ; 
            RECT 4.88 9.975 5.575 10.265 ; 
            RECT 5.285 9.975 5.575 10.265 ; 
            RECT 7.34 8.195 7.63 8.485 ; 
            RECT 7.385 8.24 7.585 10.22 ; 
            RECT 7.34 9.975 8.035 10.265 ; 
            RECT 7.745 9.975 8.035 10.265 ; 
            RECT 9.8 8.195 10.09 8.485 ; 
            RECT 9.845 8.24 10.045 10.22 ; 
            RECT 9.8 9.975 10.495 10.265 ; 
            RECT 10.205 9.975 10.495 10.265 ; 
            RECT 12.26 8.195 12.55 8.485 ; 
            RECT 12.305 8.24 12.505 10.22 ; 
            RECT 12.26 9.975 12.955 10.265 ; 
            RECT 12.665 9.975 12.955 10.265 ; 
            RECT 14.72 8.195 15.01 8.485 ; 
            RECT 14.765 8.24 14.965 10.22 ; 
            RECT 14.72 9.975 15.415 10.265 ; 
            RECT 15.125 9.975 15.415 10.265 ; 
            RECT 17.18 8.195 17.47 8.485 ; 
            RECT 17.225 8.24 17.425 10.22 ; 
            RECT 17.18 9.975 17.875 10.265 ; 
            RECT 17.585 9.975 17.875 10.265 ; 
            RECT 3.93 5.615 4.22 5.905 ; 
            RECT 3.93 10.775 4.22 11.065 ; 
            RECT 3.975 5.66 4.175 12.32 ; 
            RECT 3.93 12.075 4.22 12.365 ; 
            RECT 6.39 1.005 6.68 1.295 ; 
            RECT 6.39 5.615 6.68 5.905 ; 
            RECT 6.39 6.165 6.68 6.455 ; 
            RECT 6.39 10.775 6.68 11.065 ; 
            RECT 6.435 1.05 6.635 11.72 ; 
            RECT 6.39 11.475 6.68 11.765 ; 
            RECT 8.85 5.615 9.14 5.905 ; 
            RECT 8.85 10.775 9.14 11.065 ; 
            RECT 8.895 5.66 9.095 12.32 ; 
            RECT 8.85 12.075 9.14 12.365 ; 
            RECT 11.31 5.615 11.6 5.905 ; 
            RECT 11.31 10.775 11.6 11.065 ; 
            RECT 11.355 5.66 11.555 12.32 ; 
            RECT 11.31 12.075 11.6 12.365 ; 
            RECT 13.77 1.005 14.06 1.295 ; 
            RECT 13.77 5.615 14.06 5.905 ; 
            RECT 13.77 6.165 14.06 6.455 ; 
            RECT 13.77 10.775 14.06 11.065 ; 
            RECT 13.815 1.05 14.015 11.72 ; 
            RECT 13.77 11.475 14.06 11.765 ; 
            RECT 16.23 5.615 16.52 5.905 ; 
            RECT 16.23 10.775 16.52 11.065 ; 
            RECT 16.275 5.66 16.475 12.32 ; 
            RECT 16.23 12.075 16.52 12.365 ; 
            RECT 4.405 3.585 4.695 3.875 ; 
            RECT 4.405 8.745 4.695 9.035 ; 
            RECT 4.45 3.63 4.65 8.99 ; 
        LAYER Metal3 ;
            RECT 3.93 12.075 4.22 12.365 ; 
            RECT 6.39 11.475 6.68 11.765 ; 
            RECT 8.85 12.075 9.14 12.365 ; 
            RECT 11.31 12.075 11.6 12.365 ; 
            RECT 13.77 11.475 14.06 11.765 ; 
            RECT 16.23 12.075 16.52 12.365 ; 
            RECT 3.975 11.52 16.475 11.72 ; 
            RECT 3.975 12.12 16.475 12.32 ; 
    END 
END nmirror_2x2 
END LIBRARY 

