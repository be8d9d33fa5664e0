# nmirror_1x1: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO nmirror_1x1 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 14.02 BY 7.205 ;
    PIN IREF 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.52 1.02 5.58 1.28 ; 
                RECT 5.98 1.02 8.04 1.28 ; 
                RECT 8.44 1.02 10.5 1.28 ; 
                RECT 5.98 5.66 8.04 5.86 ; 
        END 
    END IREF 
    PIN OUT1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.52 5.66 5.58 5.86 ; 
                RECT 8.44 5.66 10.5 5.86 ; 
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
        END 
    END VCASC 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.4 0.42 13.62 0.68 ; 
                RECT 0.4 0.4 0.66 5.86 ; 
                RECT 13.36 0.4 13.62 5.86 ; 
                RECT 3.52 1.48 5.58 1.68 ; 
                RECT 5.98 1.48 8.04 1.68 ; 
                RECT 8.44 1.48 10.5 1.68 ; 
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
            RECT 1.06 1.48 12.96 1.68 ; 
            RECT 3.52 1.02 10.5 1.28 ; 
            RECT 3.52 3.6 10.5 3.86 ; 
            RECT 4.88 3.035 5.17 3.325 ; 
            RECT 5.285 4.815 5.575 5.105 ; 
            RECT 7.34 3.035 7.63 3.325 ; 
            RECT 7.745 4.815 8.035 5.105 ; 
            RECT 9.8 3.035 10.09 3.325 ; 
            RECT 10.205 4.815 10.495 5.105 ; 
            RECT 3.93 5.615 4.22 5.905 ; 
            RECT 6.39 1.005 6.68 1.295 ; 
            RECT 6.39 5.615 6.68 5.905 ; 
            RECT 8.85 5.615 9.14 5.905 ; 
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
        LAYER Metal3 ;
            RECT 3.93 6.915 4.22 7.205 ; 
            RECT 6.39 6.315 6.68 6.605 ; 
            RECT 8.85 6.915 9.14 7.205 ; 
            RECT 3.975 6.36 9.095 6.56 ; 
            RECT 3.975 6.96 9.095 7.16 ; 
    END 
END nmirror_1x1 
END LIBRARY 

