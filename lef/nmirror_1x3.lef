# nmirror_1x3: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO nmirror_1x3 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 28.78 BY 7.205 ;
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
                RECT 18.28 1.02 20.34 1.28 ; 
                RECT 20.74 1.02 22.8 1.28 ; 
                RECT 23.2 1.02 25.26 1.28 ; 
                RECT 5.98 5.66 8.04 5.86 ; 
                RECT 13.36 5.66 15.42 5.86 ; 
                RECT 20.74 5.66 22.8 5.86 ; 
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
                RECT 18.28 5.66 20.34 5.86 ; 
                RECT 23.2 5.66 25.26 5.86 ; 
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
                RECT 18.28 3.6 20.34 3.86 ; 
                RECT 20.74 3.6 22.8 3.86 ; 
                RECT 23.2 3.6 25.26 3.86 ; 
        END 
    END VCASC 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.4 0.42 28.38 0.68 ; 
                RECT 0.4 0.4 0.66 5.86 ; 
                RECT 28.12 0.4 28.38 5.86 ; 
                RECT 3.52 1.48 5.58 1.68 ; 
                RECT 5.98 1.48 8.04 1.68 ; 
                RECT 8.44 1.48 10.5 1.68 ; 
                RECT 10.9 1.48 12.96 1.68 ; 
                RECT 13.36 1.48 15.42 1.68 ; 
                RECT 15.82 1.48 17.88 1.68 ; 
                RECT 18.28 1.48 20.34 1.68 ; 
                RECT 20.74 1.48 22.8 1.68 ; 
                RECT 23.2 1.48 25.26 1.68 ; 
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
            RECT 20.81 1.68 20.97 2.85 ; 
            RECT 21.69 1.91 21.85 3.08 ; 
            RECT 22.57 1.68 22.73 2.85 ; 
            RECT 20.74 3.08 22.8 3.28 ; 
            RECT 23.27 1.68 23.43 2.85 ; 
            RECT 24.15 1.91 24.31 3.08 ; 
            RECT 25.03 1.68 25.19 2.85 ; 
            RECT 23.2 3.08 25.26 3.28 ; 
            RECT 25.73 1.68 25.89 2.85 ; 
            RECT 26.61 1.91 26.77 3.08 ; 
            RECT 27.49 1.68 27.65 2.85 ; 
            RECT 25.66 3.08 27.72 3.28 ; 
            RECT 25.66 1.48 27.72 1.68 ; 
            RECT 25.66 1.02 27.72 1.28 ; 
            RECT 27.72 3.08 28.38 3.28 ; 
            RECT 27.72 1.48 28.38 1.68 ; 
            RECT 27.72 1.02 28.38 1.28 ; 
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
            RECT 18.28 4.06 20.34 4.26 ; 
            RECT 20.81 4.26 20.97 5.43 ; 
            RECT 21.69 4.49 21.85 5.66 ; 
            RECT 22.57 4.26 22.73 5.43 ; 
            RECT 20.74 4.06 22.8 4.26 ; 
            RECT 23.27 4.26 23.43 5.43 ; 
            RECT 24.15 4.49 24.31 5.66 ; 
            RECT 25.03 4.26 25.19 5.43 ; 
            RECT 23.2 4.06 25.26 4.26 ; 
            RECT 25.73 4.26 25.89 5.43 ; 
            RECT 26.61 4.49 26.77 5.66 ; 
            RECT 27.49 4.26 27.65 5.43 ; 
            RECT 25.66 5.66 27.72 5.86 ; 
            RECT 25.66 4.06 27.72 4.26 ; 
            RECT 25.66 3.6 27.72 3.86 ; 
            RECT 27.72 5.66 28.38 5.86 ; 
            RECT 27.72 4.06 28.38 4.26 ; 
            RECT 27.72 3.6 28.38 3.86 ; 
            RECT 1.06 1.48 27.72 1.68 ; 
            RECT 3.52 1.02 25.26 1.28 ; 
            RECT 3.52 3.6 25.26 3.86 ; 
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
            RECT 19.64 3.035 19.93 3.325 ; 
            RECT 20.045 4.815 20.335 5.105 ; 
            RECT 22.1 3.035 22.39 3.325 ; 
            RECT 22.505 4.815 22.795 5.105 ; 
            RECT 24.56 3.035 24.85 3.325 ; 
            RECT 24.965 4.815 25.255 5.105 ; 
            RECT 3.93 5.615 4.22 5.905 ; 
            RECT 6.39 1.005 6.68 1.295 ; 
            RECT 6.39 5.615 6.68 5.905 ; 
            RECT 8.85 5.615 9.14 5.905 ; 
            RECT 11.31 5.615 11.6 5.905 ; 
            RECT 13.77 1.005 14.06 1.295 ; 
            RECT 13.77 5.615 14.06 5.905 ; 
            RECT 16.23 5.615 16.52 5.905 ; 
            RECT 18.69 5.615 18.98 5.905 ; 
            RECT 21.15 1.005 21.44 1.295 ; 
            RECT 21.15 5.615 21.44 5.905 ; 
            RECT 23.61 5.615 23.9 5.905 ; 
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
            RECT 19.64 3.035 19.93 3.325 ; 
            RECT 19.685 3.08 19.885 5.06 ; 
            RECT 19.64 4.815 20.335 5.105 ; 
            RECT 20.045 4.815 20.335 5.105 ; 
            RECT 22.1 3.035 22.39 3.325 ; 
            RECT 22.145 3.08 22.345 5.06 ; 
            RECT 22.1 4.815 22.795 5.105 ; 
            RECT 22.505 4.815 22.795 5.105 ; 
            RECT 24.56 3.035 24.85 3.325 ; 
            RECT 24.605 3.08 24.805 5.06 ; 
            RECT 24.56 4.815 25.255 5.105 ; 
            RECT 24.965 4.815 25.255 5.105 ; 
            RECT 3.93 5.615 4.22 5.905 ; 
            RECT 3.975 5.66 4.175 7.16 ; 
            RECT 3.93 6.915 4.22 7.205 ; 
            RECT 6.39 1.005 6.68 1.295 ; 
            RECT 6.39 5.615 6.68 5.905 ; 
            RECT 6.435 1.05 6.635 6.56 ; 
            RECT 6.39 6.315 6.68 6.605 ; 
            RECT 8.85 5.615 9.14 5.905 ; 
            RECT 8.895 5.66 9.095 7.16 ; 
            RECT 8.85 6.915 9.14 7.205 ; 
            RECT 11.31 5.615 11.6 5.905 ; 
            RECT 11.355 5.66 11.555 7.16 ; 
            RECT 11.31 6.915 11.6 7.205 ; 
            RECT 13.77 1.005 14.06 1.295 ; 
            RECT 13.77 5.615 14.06 5.905 ; 
            RECT 13.815 1.05 14.015 6.56 ; 
            RECT 13.77 6.315 14.06 6.605 ; 
            RECT 16.23 5.615 16.52 5.905 ; 
            RECT 16.275 5.66 16.475 7.16 ; 
            RECT 16.23 6.915 16.52 7.205 ; 
            RECT 18.69 5.615 18.98 5.905 ; 
            RECT 18.735 5.66 18.935 7.16 ; 
            RECT 18.69 6.915 18.98 7.205 ; 
            RECT 21.15 1.005 21.44 1.295 ; 
            RECT 21.15 5.615 21.44 5.905 ; 
            RECT 21.195 1.05 21.395 6.56 ; 
            RECT 21.15 6.315 21.44 6.605 ; 
            RECT 23.61 5.615 23.9 5.905 ; 
            RECT 23.655 5.66 23.855 7.16 ; 
            RECT 23.61 6.915 23.9 7.205 ; 
        LAYER Metal3 ;
            RECT 3.93 6.915 4.22 7.205 ; 
            RECT 6.39 6.315 6.68 6.605 ; 
            RECT 8.85 6.915 9.14 7.205 ; 
            RECT 11.31 6.915 11.6 7.205 ; 
            RECT 13.77 6.315 14.06 6.605 ; 
            RECT 16.23 6.915 16.52 7.205 ; 
            RECT 18.69 6.915 18.98 7.205 ; 
            RECT 21.15 6.315 21.44 6.605 ; 
            RECT 23.61 6.915 23.9 7.205 ; 
            RECT 3.975 6.36 23.855 6.56 ; 
            RECT 3.975 6.96 23.855 7.16 ; 
    END 
END nmirror_1x3 
END LIBRARY 

