# nmirror_4x2: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO nmirror_4x2 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 21.4 BY 23.285 ;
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
                RECT 3.52 11.34 5.58 11.6 ; 
                RECT 5.98 11.34 8.04 11.6 ; 
                RECT 8.44 11.34 10.5 11.6 ; 
                RECT 10.9 11.34 12.96 11.6 ; 
                RECT 13.36 11.34 15.42 11.6 ; 
                RECT 15.82 11.34 17.88 11.6 ; 
                RECT 5.98 15.98 8.04 16.18 ; 
                RECT 13.36 15.98 15.42 16.18 ; 
                RECT 3.52 16.5 5.58 16.76 ; 
                RECT 5.98 16.5 8.04 16.76 ; 
                RECT 8.44 16.5 10.5 16.76 ; 
                RECT 10.9 16.5 12.96 16.76 ; 
                RECT 13.36 16.5 15.42 16.76 ; 
                RECT 15.82 16.5 17.88 16.76 ; 
                RECT 5.98 21.74 8.04 21.94 ; 
                RECT 13.36 21.74 15.42 21.94 ; 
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
                RECT 3.52 15.98 5.58 16.18 ; 
                RECT 8.44 15.98 10.5 16.18 ; 
                RECT 10.9 15.98 12.96 16.18 ; 
                RECT 15.82 15.98 17.88 16.18 ; 
                RECT 3.52 21.74 5.58 21.94 ; 
                RECT 8.44 21.74 10.5 21.94 ; 
                RECT 10.9 21.74 12.96 21.94 ; 
                RECT 15.82 21.74 17.88 21.94 ; 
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
                RECT 3.52 13.92 5.58 14.18 ; 
                RECT 5.98 13.92 8.04 14.18 ; 
                RECT 8.44 13.92 10.5 14.18 ; 
                RECT 10.9 13.92 12.96 14.18 ; 
                RECT 13.36 13.92 15.42 14.18 ; 
                RECT 15.82 13.92 17.88 14.18 ; 
                RECT 3.52 19.68 5.58 19.94 ; 
                RECT 5.98 19.68 8.04 19.94 ; 
                RECT 8.44 19.68 10.5 19.94 ; 
                RECT 10.9 19.68 12.96 19.94 ; 
                RECT 13.36 19.68 15.42 19.94 ; 
                RECT 15.82 19.68 17.88 19.94 ; 
        END 
    END VCASC 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.4 0.42 21 0.68 ; 
                RECT 0.4 19.08 21 19.34 ; 
                RECT 0.4 0.4 0.66 21.94 ; 
                RECT 20.74 0.4 21 21.94 ; 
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
                RECT 3.52 11.8 5.58 12 ; 
                RECT 5.98 11.8 8.04 12 ; 
                RECT 8.44 11.8 10.5 12 ; 
                RECT 10.9 11.8 12.96 12 ; 
                RECT 13.36 11.8 15.42 12 ; 
                RECT 15.82 11.8 17.88 12 ; 
                RECT 3.52 16.96 5.58 17.16 ; 
                RECT 5.98 16.96 8.04 17.16 ; 
                RECT 8.44 16.96 10.5 17.16 ; 
                RECT 10.9 16.96 12.96 17.16 ; 
                RECT 13.36 16.96 15.42 17.16 ; 
                RECT 15.82 16.96 17.88 17.16 ; 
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
            RECT 13.43 12 13.59 13.17 ; 
            RECT 14.31 12.23 14.47 13.4 ; 
            RECT 15.19 12 15.35 13.17 ; 
            RECT 13.36 13.4 15.42 13.6 ; 
            RECT 15.89 12 16.05 13.17 ; 
            RECT 16.77 12.23 16.93 13.4 ; 
            RECT 17.65 12 17.81 13.17 ; 
            RECT 15.82 13.4 17.88 13.6 ; 
            RECT 18.35 12 18.51 13.17 ; 
            RECT 19.23 12.23 19.39 13.4 ; 
            RECT 20.11 12 20.27 13.17 ; 
            RECT 18.28 13.4 20.34 13.6 ; 
            RECT 18.28 11.8 20.34 12 ; 
            RECT 18.28 11.34 20.34 11.6 ; 
            RECT 20.34 13.4 21 13.6 ; 
            RECT 20.34 11.8 21 12 ; 
            RECT 20.34 11.34 21 11.6 ; 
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
            RECT 10.9 14.38 12.96 14.58 ; 
            RECT 13.43 14.58 13.59 15.75 ; 
            RECT 14.31 14.81 14.47 15.98 ; 
            RECT 15.19 14.58 15.35 15.75 ; 
            RECT 13.36 14.38 15.42 14.58 ; 
            RECT 15.89 14.58 16.05 15.75 ; 
            RECT 16.77 14.81 16.93 15.98 ; 
            RECT 17.65 14.58 17.81 15.75 ; 
            RECT 15.82 14.38 17.88 14.58 ; 
            RECT 18.35 14.58 18.51 15.75 ; 
            RECT 19.23 14.81 19.39 15.98 ; 
            RECT 20.11 14.58 20.27 15.75 ; 
            RECT 18.28 15.98 20.34 16.18 ; 
            RECT 18.28 14.38 20.34 14.58 ; 
            RECT 18.28 13.92 20.34 14.18 ; 
            RECT 20.34 15.98 21 16.18 ; 
            RECT 20.34 14.38 21 14.58 ; 
            RECT 20.34 13.92 21 14.18 ; 
            RECT 1.13 17.16 1.29 18.33 ; 
            RECT 2.01 17.39 2.17 18.56 ; 
            RECT 2.89 17.16 3.05 18.33 ; 
            RECT 1.06 18.56 3.12 18.76 ; 
            RECT 1.06 16.96 3.12 17.16 ; 
            RECT 1.06 16.5 3.12 16.76 ; 
            RECT 0.4 18.56 1.06 18.76 ; 
            RECT 0.4 16.96 1.06 17.16 ; 
            RECT 0.4 16.5 1.06 16.76 ; 
            RECT 3.59 17.16 3.75 18.33 ; 
            RECT 4.47 17.39 4.63 18.56 ; 
            RECT 5.35 17.16 5.51 18.33 ; 
            RECT 3.52 18.56 5.58 18.76 ; 
            RECT 6.05 17.16 6.21 18.33 ; 
            RECT 6.93 17.39 7.09 18.56 ; 
            RECT 7.81 17.16 7.97 18.33 ; 
            RECT 5.98 18.56 8.04 18.76 ; 
            RECT 8.51 17.16 8.67 18.33 ; 
            RECT 9.39 17.39 9.55 18.56 ; 
            RECT 10.27 17.16 10.43 18.33 ; 
            RECT 8.44 18.56 10.5 18.76 ; 
            RECT 10.97 17.16 11.13 18.33 ; 
            RECT 11.85 17.39 12.01 18.56 ; 
            RECT 12.73 17.16 12.89 18.33 ; 
            RECT 10.9 18.56 12.96 18.76 ; 
            RECT 13.43 17.16 13.59 18.33 ; 
            RECT 14.31 17.39 14.47 18.56 ; 
            RECT 15.19 17.16 15.35 18.33 ; 
            RECT 13.36 18.56 15.42 18.76 ; 
            RECT 15.89 17.16 16.05 18.33 ; 
            RECT 16.77 17.39 16.93 18.56 ; 
            RECT 17.65 17.16 17.81 18.33 ; 
            RECT 15.82 18.56 17.88 18.76 ; 
            RECT 18.35 17.16 18.51 18.33 ; 
            RECT 19.23 17.39 19.39 18.56 ; 
            RECT 20.11 17.16 20.27 18.33 ; 
            RECT 18.28 18.56 20.34 18.76 ; 
            RECT 18.28 16.96 20.34 17.16 ; 
            RECT 18.28 16.5 20.34 16.76 ; 
            RECT 20.34 18.56 21 18.76 ; 
            RECT 20.34 16.96 21 17.16 ; 
            RECT 20.34 16.5 21 16.76 ; 
            RECT 1.13 20.34 1.29 21.51 ; 
            RECT 2.01 20.57 2.17 21.74 ; 
            RECT 2.89 20.34 3.05 21.51 ; 
            RECT 1.06 21.74 3.12 21.94 ; 
            RECT 1.06 20.14 3.12 20.34 ; 
            RECT 1.06 19.68 3.12 19.94 ; 
            RECT 0.4 21.74 1.06 21.94 ; 
            RECT 0.4 20.14 1.06 20.34 ; 
            RECT 0.4 19.68 1.06 19.94 ; 
            RECT 3.59 20.34 3.75 21.51 ; 
            RECT 4.47 20.57 4.63 21.74 ; 
            RECT 5.35 20.34 5.51 21.51 ; 
            RECT 3.52 20.14 5.58 20.34 ; 
            RECT 6.05 20.34 6.21 21.51 ; 
            RECT 6.93 20.57 7.09 21.74 ; 
            RECT 7.81 20.34 7.97 21.51 ; 
            RECT 5.98 20.14 8.04 20.34 ; 
            RECT 8.51 20.34 8.67 21.51 ; 
            RECT 9.39 20.57 9.55 21.74 ; 
            RECT 10.27 20.34 10.43 21.51 ; 
            RECT 8.44 20.14 10.5 20.34 ; 
            RECT 10.97 20.34 11.13 21.51 ; 
            RECT 11.85 20.57 12.01 21.74 ; 
            RECT 12.73 20.34 12.89 21.51 ; 
            RECT 10.9 20.14 12.96 20.34 ; 
            RECT 13.43 20.34 13.59 21.51 ; 
            RECT 14.31 20.57 14.47 21.74 ; 
            RECT 15.19 20.34 15.35 21.51 ; 
            RECT 13.36 20.14 15.42 20.34 ; 
            RECT 15.89 20.34 16.05 21.51 ; 
            RECT 16.77 20.57 16.93 21.74 ; 
            RECT 17.65 20.34 17.81 21.51 ; 
            RECT 15.82 20.14 17.88 20.34 ; 
            RECT 18.35 20.34 18.51 21.51 ; 
            RECT 19.23 20.57 19.39 21.74 ; 
            RECT 20.11 20.34 20.27 21.51 ; 
            RECT 18.28 21.74 20.34 21.94 ; 
            RECT 18.28 20.14 20.34 20.34 ; 
            RECT 18.28 19.68 20.34 19.94 ; 
            RECT 20.34 21.74 21 21.94 ; 
            RECT 20.34 20.14 21 20.34 ; 
            RECT 20.34 19.68 21 19.94 ; 
            RECT 1.06 1.48 20.34 1.68 ; 
            RECT 3.52 1.02 17.88 1.28 ; 
            RECT 3.52 3.6 17.88 3.86 ; 
            RECT 1.06 6.64 20.34 6.84 ; 
            RECT 3.52 6.18 17.88 6.44 ; 
            RECT 3.52 8.76 17.88 9.02 ; 
            RECT 1.06 11.8 20.34 12 ; 
            RECT 3.52 11.34 17.88 11.6 ; 
            RECT 3.52 13.92 17.88 14.18 ; 
            RECT 1.06 16.96 20.34 17.16 ; 
            RECT 3.52 16.5 17.88 16.76 ; 
            RECT 3.52 19.68 17.88 19.94 ; 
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
            RECT 4.88 13.355 5.17 13.645 ; 
            RECT 5.285 15.135 5.575 15.425 ; 
            RECT 7.34 13.355 7.63 13.645 ; 
            RECT 7.745 15.135 8.035 15.425 ; 
            RECT 9.8 13.355 10.09 13.645 ; 
            RECT 10.205 15.135 10.495 15.425 ; 
            RECT 12.26 13.355 12.55 13.645 ; 
            RECT 12.665 15.135 12.955 15.425 ; 
            RECT 14.72 13.355 15.01 13.645 ; 
            RECT 15.125 15.135 15.415 15.425 ; 
            RECT 17.18 13.355 17.47 13.645 ; 
            RECT 17.585 15.135 17.875 15.425 ; 
            RECT 4.88 18.515 5.17 18.805 ; 
            RECT 5.285 20.895 5.575 21.185 ; 
            RECT 7.34 18.515 7.63 18.805 ; 
            RECT 7.745 20.895 8.035 21.185 ; 
            RECT 9.8 18.515 10.09 18.805 ; 
            RECT 10.205 20.895 10.495 21.185 ; 
            RECT 12.26 18.515 12.55 18.805 ; 
            RECT 12.665 20.895 12.955 21.185 ; 
            RECT 14.72 18.515 15.01 18.805 ; 
            RECT 15.125 20.895 15.415 21.185 ; 
            RECT 17.18 18.515 17.47 18.805 ; 
            RECT 17.585 20.895 17.875 21.185 ; 
            RECT 3.93 5.615 4.22 5.905 ; 
            RECT 3.93 10.775 4.22 11.065 ; 
            RECT 3.93 15.935 4.22 16.225 ; 
            RECT 3.93 21.695 4.22 21.985 ; 
            RECT 6.39 1.005 6.68 1.295 ; 
            RECT 6.39 5.615 6.68 5.905 ; 
            RECT 6.39 6.165 6.68 6.455 ; 
            RECT 6.39 10.775 6.68 11.065 ; 
            RECT 6.39 11.325 6.68 11.615 ; 
            RECT 6.39 15.935 6.68 16.225 ; 
            RECT 6.39 16.485 6.68 16.775 ; 
            RECT 6.39 21.695 6.68 21.985 ; 
            RECT 8.85 5.615 9.14 5.905 ; 
            RECT 8.85 10.775 9.14 11.065 ; 
            RECT 8.85 15.935 9.14 16.225 ; 
            RECT 8.85 21.695 9.14 21.985 ; 
            RECT 11.31 5.615 11.6 5.905 ; 
            RECT 11.31 10.775 11.6 11.065 ; 
            RECT 11.31 15.935 11.6 16.225 ; 
            RECT 11.31 21.695 11.6 21.985 ; 
            RECT 13.77 1.005 14.06 1.295 ; 
            RECT 13.77 5.615 14.06 5.905 ; 
            RECT 13.77 6.165 14.06 6.455 ; 
            RECT 13.77 10.775 14.06 11.065 ; 
            RECT 13.77 11.325 14.06 11.615 ; 
            RECT 13.77 15.935 14.06 16.225 ; 
            RECT 13.77 16.485 14.06 16.775 ; 
            RECT 13.77 21.695 14.06 21.985 ; 
            RECT 16.23 5.615 16.52 5.905 ; 
            RECT 16.23 10.775 16.52 11.065 ; 
            RECT 16.23 15.935 16.52 16.225 ; 
            RECT 16.23 21.695 16.52 21.985 ; 
            RECT 4.405 3.585 4.695 3.875 ; 
            RECT 4.405 8.745 4.695 9.035 ; 
            RECT 4.405 13.905 4.695 14.195 ; 
            RECT 4.405 19.665 4.695 19.955 ; 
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
            RECT 12.26 13.355 12.55 13.645 ; 
            RECT 12.305 13.4 12.505 15.38 ; 
            RECT 12.26 15.135 12.955 15.425 ; 
            RECT 12.665 15.135 12.955 15.425 ; 
            RECT 14.72 13.355 15.01 13.645 ; 
            RECT 14.765 13.4 14.965 15.38 ; 
            RECT 14.72 15.135 15.415 15.425 ; 
            RECT 15.125 15.135 15.415 15.425 ; 
            RECT 17.18 13.355 17.47 13.645 ; 
            RECT 17.225 13.4 17.425 15.38 ; 
            RECT 17.18 15.135 17.875 15.425 ; 
            RECT 17.585 15.135 17.875 15.425 ; 
            RECT 4.88 18.515 5.17 18.805 ; 
            RECT 4.925 18.56 5.125 21.14 ; 
            RECT 4.88 20.895 5.575 21.185 ; 
            RECT 5.285 20.895 5.575 21.185 ; 
            RECT 7.34 18.515 7.63 18.805 ; 
            RECT 7.385 18.56 7.585 21.14 ; 
            RECT 7.34 20.895 8.035 21.185 ; 
            RECT 7.745 20.895 8.035 21.185 ; 
            RECT 9.8 18.515 10.09 18.805 ; 
            RECT 9.845 18.56 10.045 21.14 ; 
            RECT 9.8 20.895 10.495 21.185 ; 
            RECT 10.205 20.895 10.495 21.185 ; 
            RECT 12.26 18.515 12.55 18.805 ; 
            RECT 12.305 18.56 12.505 21.14 ; 
            RECT 12.26 20.895 12.955 21.185 ; 
            RECT 12.665 20.895 12.955 21.185 ; 
            RECT 14.72 18.515 15.01 18.805 ; 
            RECT 14.765 18.56 14.965 21.14 ; 
            RECT 14.72 20.895 15.415 21.185 ; 
            RECT 15.125 20.895 15.415 21.185 ; 
            RECT 17.18 18.515 17.47 18.805 ; 
            RECT 17.225 18.56 17.425 21.14 ; 
            RECT 17.18 20.895 17.875 21.185 ; 
            RECT 17.585 20.895 17.875 21.185 ; 
            RECT 3.93 5.615 4.22 5.905 ; 
            RECT 3.93 10.775 4.22 11.065 ; 
            RECT 3.93 15.935 4.22 16.225 ; 
            RECT 3.93 21.695 4.22 21.985 ; 
            RECT 3.975 5.66 4.175 23.24 ; 
            RECT 3.93 22.995 4.22 23.285 ; 
            RECT 6.39 1.005 6.68 1.295 ; 
            RECT 6.39 5.615 6.68 5.905 ; 
            RECT 6.39 6.165 6.68 6.455 ; 
            RECT 6.39 10.775 6.68 11.065 ; 
            RECT 6.39 11.325 6.68 11.615 ; 
            RECT 6.39 15.935 6.68 16.225 ; 
            RECT 6.39 16.485 6.68 16.775 ; 
            RECT 6.39 21.695 6.68 21.985 ; 
            RECT 6.435 1.05 6.635 22.64 ; 
            RECT 6.39 22.395 6.68 22.685 ; 
            RECT 8.85 5.615 9.14 5.905 ; 
            RECT 8.85 10.775 9.14 11.065 ; 
            RECT 8.85 15.935 9.14 16.225 ; 
            RECT 8.85 21.695 9.14 21.985 ; 
            RECT 8.895 5.66 9.095 23.24 ; 
            RECT 8.85 22.995 9.14 23.285 ; 
            RECT 11.31 5.615 11.6 5.905 ; 
            RECT 11.31 10.775 11.6 11.065 ; 
            RECT 11.31 15.935 11.6 16.225 ; 
            RECT 11.31 21.695 11.6 21.985 ; 
            RECT 11.355 5.66 11.555 23.24 ; 
            RECT 11.31 22.995 11.6 23.285 ; 
            RECT 13.77 1.005 14.06 1.295 ; 
            RECT 13.77 5.615 14.06 5.905 ; 
            RECT 13.77 6.165 14.06 6.455 ; 
            RECT 13.77 10.775 14.06 11.065 ; 
            RECT 13.77 11.325 14.06 11.615 ; 
            RECT 13.77 15.935 14.06 16.225 ; 
            RECT 13.77 16.485 14.06 16.775 ; 
            RECT 13.77 21.695 14.06 21.985 ; 
            RECT 13.815 1.05 14.015 22.64 ; 
            RECT 13.77 22.395 14.06 22.685 ; 
            RECT 16.23 5.615 16.52 5.905 ; 
            RECT 16.23 10.775 16.52 11.065 ; 
            RECT 16.23 15.935 16.52 16.225 ; 
            RECT 16.23 21.695 16.52 21.985 ; 
            RECT 16.275 5.66 16.475 23.24 ; 
            RECT 16.23 22.995 16.52 23.285 ; 
            RECT 4.405 3.585 4.695 3.875 ; 
            RECT 4.405 8.745 4.695 9.035 ; 
            RECT 4.405 13.905 4.695 14.195 ; 
            RECT 4.405 19.665 4.695 19.955 ; 
            RECT 4.45 3.63 4.65 19.91 ; 
        LAYER Metal3 ;
            RECT 3.93 22.995 4.22 23.285 ; 
            RECT 6.39 22.395 6.68 22.685 ; 
            RECT 8.85 22.995 9.14 23.285 ; 
            RECT 11.31 22.995 11.6 23.285 ; 
            RECT 13.77 22.395 14.06 22.685 ; 
            RECT 16.23 22.995 16.52 23.285 ; 
            RECT 3.975 22.44 16.475 22.64 ; 
            RECT 3.975 23.04 16.475 23.24 ; 
    END 
END nmirror_4x2 
END LIBRARY 

