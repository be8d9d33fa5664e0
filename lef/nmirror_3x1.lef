# nmirror_3x1: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO nmirror_3x1 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 14.02 BY 17.525 ;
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
                RECT 3.52 11.34 5.58 11.6 ; 
                RECT 5.98 11.34 8.04 11.6 ; 
                RECT 8.44 11.34 10.5 11.6 ; 
                RECT 5.98 15.98 8.04 16.18 ; 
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
                RECT 3.52 15.98 5.58 16.18 ; 
                RECT 8.44 15.98 10.5 16.18 ; 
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
                RECT 3.52 13.92 5.58 14.18 ; 
                RECT 5.98 13.92 8.04 14.18 ; 
                RECT 8.44 13.92 10.5 14.18 ; 
        END 
    END VCASC 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.4 0.42 13.62 0.68 ; 
                RECT 0.4 0.4 0.66 16.18 ; 
                RECT 13.36 0.4 13.62 16.18 ; 
                RECT 3.52 1.48 5.58 1.68 ; 
                RECT 5.98 1.48 8.04 1.68 ; 
                RECT 8.44 1.48 10.5 1.68 ; 
                RECT 3.52 6.64 5.58 6.84 ; 
                RECT 5.98 6.64 8.04 6.84 ; 
                RECT 8.44 6.64 10.5 6.84 ; 
                RECT 3.52 11.8 5.58 12 ; 
                RECT 5.98 11.8 8.04 12 ; 
                RECT 8.44 11.8 10.5 12 ; 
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
            RECT 1.13 12 1.29 13.17 ; 
            RECT 2.01 12.23 2.17 13.4 ; 
            RECT 2.89 12 3.05 13.17 ; 
            RECT 1.06 13.4 3.12 13.6 ; 
            RECT 1.06 11.8 3.12 12 ; 
            RECT 1.06 11.34 3.12 11.6 ; 
            RECT 0.4 13.4 1.06 13.6 ; 
            RECT 0.4 11.8 1.06 12 ; 
            RECT 0.4 11.34 1.06 11.6 ; 
            RECT 3.59 12 3.75 13.17 ; 
            RECT 4.47 12.23 4.63 13.4 ; 
            RECT 5.35 12 5.51 13.17 ; 
            RECT 3.52 13.4 5.58 13.6 ; 
            RECT 6.05 12 6.21 13.17 ; 
            RECT 6.93 12.23 7.09 13.4 ; 
            RECT 7.81 12 7.97 13.17 ; 
            RECT 5.98 13.4 8.04 13.6 ; 
            RECT 8.51 12 8.67 13.17 ; 
            RECT 9.39 12.23 9.55 13.4 ; 
            RECT 10.27 12 10.43 13.17 ; 
            RECT 8.44 13.4 10.5 13.6 ; 
            RECT 10.97 12 11.13 13.17 ; 
            RECT 11.85 12.23 12.01 13.4 ; 
            RECT 12.73 12 12.89 13.17 ; 
            RECT 10.9 13.4 12.96 13.6 ; 
            RECT 10.9 11.8 12.96 12 ; 
            RECT 10.9 11.34 12.96 11.6 ; 
            RECT 12.96 13.4 13.62 13.6 ; 
            RECT 12.96 11.8 13.62 12 ; 
            RECT 12.96 11.34 13.62 11.6 ; 
            RECT 1.13 14.58 1.29 15.75 ; 
            RECT 2.01 14.81 2.17 15.98 ; 
            RECT 2.89 14.58 3.05 15.75 ; 
            RECT 1.06 15.98 3.12 16.18 ; 
            RECT 1.06 14.38 3.12 14.58 ; 
            RECT 1.06 13.92 3.12 14.18 ; 
            RECT 0.4 15.98 1.06 16.18 ; 
            RECT 0.4 14.38 1.06 14.58 ; 
            RECT 0.4 13.92 1.06 14.18 ; 
            RECT 3.59 14.58 3.75 15.75 ; 
            RECT 4.47 14.81 4.63 15.98 ; 
            RECT 5.35 14.58 5.51 15.75 ; 
            RECT 3.52 14.38 5.58 14.58 ; 
            RECT 6.05 14.58 6.21 15.75 ; 
            RECT 6.93 14.81 7.09 15.98 ; 
            RECT 7.81 14.58 7.97 15.75 ; 
            RECT 5.98 14.38 8.04 14.58 ; 
            RECT 8.51 14.58 8.67 15.75 ; 
            RECT 9.39 14.81 9.55 15.98 ; 
            RECT 10.27 14.58 10.43 15.75 ; 
            RECT 8.44 14.38 10.5 14.58 ; 
            RECT 10.97 14.58 11.13 15.75 ; 
            RECT 11.85 14.81 12.01 15.98 ; 
            RECT 12.73 14.58 12.89 15.75 ; 
            RECT 10.9 15.98 12.96 16.18 ; 
            RECT 10.9 14.38 12.96 14.58 ; 
            RECT 10.9 13.92 12.96 14.18 ; 
            RECT 12.96 15.98 13.62 16.18 ; 
            RECT 12.96 14.38 13.62 14.58 ; 
            RECT 12.96 13.92 13.62 14.18 ; 
            RECT 1.06 1.48 12.96 1.68 ; 
            RECT 3.52 1.02 10.5 1.28 ; 
            RECT 3.52 3.6 10.5 3.86 ; 
            RECT 1.06 6.64 12.96 6.84 ; 
            RECT 3.52 6.18 10.5 6.44 ; 
            RECT 3.52 8.76 10.5 9.02 ; 
            RECT 1.06 11.8 12.96 12 ; 
            RECT 3.52 11.34 10.5 11.6 ; 
            RECT 3.52 13.92 10.5 14.18 ; 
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
            RECT 4.88 13.355 5.17 13.645 ; 
            RECT 5.285 15.135 5.575 15.425 ; 
            RECT 7.34 13.355 7.63 13.645 ; 
            RECT 7.745 15.135 8.035 15.425 ; 
            RECT 9.8 13.355 10.09 13.645 ; 
            RECT 10.205 15.135 10.495 15.425 ; 
            RECT 3.93 5.615 4.22 5.905 ; 
            RECT 3.93 10.775 4.22 11.065 ; 
            RECT 3.93 15.935 4.22 16.225 ; 
            RECT 6.39 1.005 6.68 1.295 ; 
            RECT 6.39 5.615 6.68 5.905 ; 
            RECT 6.39 6.165 6.68 6.455 ; 
            RECT 6.39 10.775 6.68 11.065 ; 
            RECT 6.39 11.325 6.68 11.615 ; 
            RECT 6.39 15.935 6.68 16.225 ; 
            RECT 8.85 5.615 9.14 5.905 ; 
            RECT 8.85 10.775 9.14 11.065 ; 
            RECT 8.85 15.935 9.14 16.225 ; 
            RECT 4.405 3.585 4.695 3.875 ; 
            RECT 4.405 8.745 4.695 9.035 ; 
            RECT 4.405 13.905 4.695 14.195 ; 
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
            RECT 4.88 13.355 5.17 13.645 ; 
            RECT 4.925 13.4 5.125 15.38 ; 
            RECT 4.88 15.135 5.575 15.425 ; 
            RECT 5.285 15.135 5.575 15.425 ; 
            RECT 7.34 13.355 7.63 13.645 ; 
            RECT 7.385 13.4 7.585 15.38 ; 
            RECT 7.34 15.135 8.035 15.425 ; 
            RECT 7.745 15.135 8.035 15.425 ; 
            RECT 9.8 13.355 10.09 13.645 ; 
            RECT 9.845 13.4 10.045 15.38 ; 
            RECT 9.8 15.135 10.495 15.425 ; 
            RECT 10.205 15.135 10.495 15.425 ; 
            RECT 3.93 5.615 4.22 5.905 ; 
            RECT 3.93 10.775 4.22 11.065 ; 
            RECT 3.93 15.935 4.22 16.225 ; 
            RECT 3.975 5.66 4.175 17.48 ; 
            RECT 3.93 17.235 4.22 17.525 ; 
            RECT 6.39 1.005 6.68 1.295 ; 
            RECT 6.39 5.615 6.68 5.905 ; 
            RECT 6.39 6.165 6.68 6.455 ; 
            RECT 6.39 10.775 6.68 11.065 ; 
            RECT 6.39 11.325 6.68 11.615 ; 
            RECT 6.39 15.935 6.68 16.225 ; 
            RECT 6.435 1.05 6.635 16.88 ; 
            RECT 6.39 16.635 6.68 16.925 ; 
            RECT 8.85 5.615 9.14 5.905 ; 
            RECT 8.85 10.775 9.14 11.065 ; 
            RECT 8.85 15.935 9.14 16.225 ; 
            RECT 8.895 5.66 9.095 17.48 ; 
            RECT 8.85 17.235 9.14 17.525 ; 
            RECT 4.405 3.585 4.695 3.875 ; 
            RECT 4.405 8.745 4.695 9.035 ; 
            RECT 4.405 13.905 4.695 14.195 ; 
            RECT 4.45 3.63 4.65 14.15 ; 
        LAYER Metal3 ;
            RECT 3.93 17.235 4.22 17.525 ; 
            RECT 6.39 16.635 6.68 16.925 ; 
            RECT 8.85 17.235 9.14 17.525 ; 
            RECT 3.975 16.68 9.095 16.88 ; 
            RECT 3.975 17.28 9.095 17.48 ; 
    END 
END nmirror_3x1 
END LIBRARY 

