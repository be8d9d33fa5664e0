# nmirror_2x1: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO nmirror_2x1 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 14.02 BY 12.365 ;
    PIN IREF 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.52 1.02 5.58 1.28 ; 
                RECT 5.98 1.02 8.04 1.28 ; 
                RECT 8.44 1.02 10.5 1.28 ; 
                RECT 5.98 5.66 8.04 5.86 ; 
                RECT 3.52 6.18 5.58 6.44 ; 
                RECT 5.98 6.18 8.04 6.44 ; 
                RECT 8.44 6.18 10.5 6.44 ; 
                RECT 5.98 10.82 8.04 11.02 ; 
        END 
    END IREF 
    PIN OUT1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.52 5.66 5.58 5.86 ; 
                RECT 8.44 5.66 10.5 5.86 ; 
                RECT 3.52 10.82 5.58 11.02 ; 
                RECT 8.44 10.82 10.5 11.02 ; 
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
                RECT 3.52 8.76 5.58 9.02 ; 
                RECT 5.98 8.76 8.04 9.02 ; 
                RECT 8.44 8.76 10.5 9.02 ; 
        END 
    END VCASC 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.4 0.42 13.62 0.68 ; 
                RECT 0.4 0.4 0.66 11.02 ; 
                RECT 13.36 0.4 13.62 11.02 ; 
                RECT 3.52 1.48 5.58 1.68 ; 
                RECT 5.98 1.48 8.04 1.68 ; 
                RECT 8.44 1.48 10.5 1.68 ; 
                RECT 3.52 6.64 5.58 6.84 ; 
                RECT 5.98 6.64 8.04 6.84 ; 
                RECT 8.44 6.64 10.5 6.84 ; 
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
            RECT 10.9 1.48 12.96 1.68 ; 
            RECT 10.9 1.02 12.96 1.28 ; 
            RECT 12.96 3.08 13.62 3.28 ; 
            RECT 12.96 1.48 13.62 1.68 ; 
            RECT 12.96 1.02 13.62 1.28 ; 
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
            RECT 10.9 5.66 12.96 5.86 ; 
            RECT 10.9 4.06 12.96 4.26 ; 
            RECT 10.9 3.6 12.96 3.86 ; 
            RECT 12.96 5.66 13.62 5.86 ; 
            RECT 12.96 4.06 13.62 4.26 ; 
            RECT 12.96 3.6 13.62 3.86 ; 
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
            RECT 10.9 6.64 12.96 6.84 ; 
            RECT 10.9 6.18 12.96 6.44 ; 
            RECT 12.96 8.24 13.62 8.44 ; 
            RECT 12.96 6.64 13.62 6.84 ; 
            RECT 12.96 6.18 13.62 6.44 ; 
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
            RECT 10.9 10.82 12.96 11.02 ; 
            RECT 10.9 9.22 12.96 9.42 ; 
            RECT 10.9 8.76 12.96 9.02 ; 
            RECT 12.96 10.82 13.62 11.02 ; 
            RECT 12.96 9.22 13.62 9.42 ; 
            RECT 12.96 8.76 13.62 9.02 ; 
            RECT 1.06 1.48 12.96 1.68 ; 
            RECT 3.52 1.02 10.5 1.28 ; 
            RECT 3.52 3.6 10.5 3.86 ; 
            RECT 1.06 6.64 12.96 6.84 ; 
            RECT 3.52 6.18 10.5 6.44 ; 
            RECT 3.52 8.76 10.5 9.02 ; 
            RECT 4.88 3.035 5.17 3.325 ; 
            RECT 5.285 4.815 5.575 5.105 ; 
            RECT 7.34 3.035 7.63 3.325 ; 
            RECT 7.745 4.815 8.035 5.105 ; 
            RECT 9.8 3.035 10.09 3.325 ; 
            RECT 10.205 4.815 10.495 5.105 ; 
            RECT 4.88 8.195 5.17 8.485 ; 
            RECT 5.285 9.975 5.575 10.265 ; 
            RECT 7.34 8.195 7.63 8.485 ; 
            RECT 7.745 9.975 8.035 10.265 ; 
            RECT 9.8 8.195 10.09 8.485 ; 
            RECT 10.205 9.975 10.495 10.265 ; 
            RECT 3.93 5.615 4.22 5.905 ; 
            RECT 3.93 10.775 4.22 11.065 ; 
            RECT 6.39 1.005 6.68 1.295 ; 
            RECT 6.39 5.615 6.68 5.905 ; 
            RECT 6.39 6.165 6.68 6.455 ; 
            RECT 6.39 10.775 6.68 11.065 ; 
            RECT 8.85 5.615 9.14 5.905 ; 
            RECT 8.85 10.775 9.14 11.065 ; 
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
            RECT 4.405 3.585 4.695 3.875 ; 
            RECT 4.405 8.745 4.695 9.035 ; 
            RECT 4.45 3.63 4.65 8.99 ; 
        LAYER Metal3 ;
            RECT 3.93 12.075 4.22 12.365 ; 
            RECT 6.39 11.475 6.68 11.765 ; 
            RECT 8.85 12.075 9.14 12.365 ; 
            RECT 3.975 11.52 9.095 11.72 ; 
            RECT 3.975 12.12 9.095 12.32 ; 
    END 
END nmirror_2x1 
END LIBRARY 

