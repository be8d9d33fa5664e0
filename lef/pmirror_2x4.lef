# pmirror_2x4: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO pmirror_2x4 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 36.6 BY 12.805 ;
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
                RECT 25.88 1.24 27.94 1.5 ; 
                RECT 28.34 1.24 30.4 1.5 ; 
                RECT 30.8 1.24 32.86 1.5 ; 
                RECT 6.2 5.88 8.26 6.08 ; 
                RECT 13.58 5.88 15.64 6.08 ; 
                RECT 20.96 5.88 23.02 6.08 ; 
                RECT 28.34 5.88 30.4 6.08 ; 
                RECT 3.74 6.4 5.8 6.66 ; 
                RECT 6.2 6.4 8.26 6.66 ; 
                RECT 8.66 6.4 10.72 6.66 ; 
                RECT 11.12 6.4 13.18 6.66 ; 
                RECT 13.58 6.4 15.64 6.66 ; 
                RECT 16.04 6.4 18.1 6.66 ; 
                RECT 18.5 6.4 20.56 6.66 ; 
                RECT 20.96 6.4 23.02 6.66 ; 
                RECT 23.42 6.4 25.48 6.66 ; 
                RECT 25.88 6.4 27.94 6.66 ; 
                RECT 28.34 6.4 30.4 6.66 ; 
                RECT 30.8 6.4 32.86 6.66 ; 
                RECT 6.2 11.04 8.26 11.24 ; 
                RECT 13.58 11.04 15.64 11.24 ; 
                RECT 20.96 11.04 23.02 11.24 ; 
                RECT 28.34 11.04 30.4 11.24 ; 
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
                RECT 25.88 5.88 27.94 6.08 ; 
                RECT 30.8 5.88 32.86 6.08 ; 
                RECT 3.74 11.04 5.8 11.24 ; 
                RECT 8.66 11.04 10.72 11.24 ; 
                RECT 11.12 11.04 13.18 11.24 ; 
                RECT 16.04 11.04 18.1 11.24 ; 
                RECT 18.5 11.04 20.56 11.24 ; 
                RECT 23.42 11.04 25.48 11.24 ; 
                RECT 25.88 11.04 27.94 11.24 ; 
                RECT 30.8 11.04 32.86 11.24 ; 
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
                RECT 25.88 3.82 27.94 4.08 ; 
                RECT 28.34 3.82 30.4 4.08 ; 
                RECT 30.8 3.82 32.86 4.08 ; 
                RECT 3.74 8.98 5.8 9.24 ; 
                RECT 6.2 8.98 8.26 9.24 ; 
                RECT 8.66 8.98 10.72 9.24 ; 
                RECT 11.12 8.98 13.18 9.24 ; 
                RECT 13.58 8.98 15.64 9.24 ; 
                RECT 16.04 8.98 18.1 9.24 ; 
                RECT 18.5 8.98 20.56 9.24 ; 
                RECT 20.96 8.98 23.02 9.24 ; 
                RECT 23.42 8.98 25.48 9.24 ; 
                RECT 25.88 8.98 27.94 9.24 ; 
                RECT 28.34 8.98 30.4 9.24 ; 
                RECT 30.8 8.98 32.86 9.24 ; 
        END 
    END VCASC 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.62 0.64 35.98 0.9 ; 
                RECT 0.62 0.62 0.88 11.24 ; 
                RECT 35.72 0.62 35.98 11.24 ; 
                RECT 3.74 1.7 5.8 1.9 ; 
                RECT 6.2 1.7 8.26 1.9 ; 
                RECT 8.66 1.7 10.72 1.9 ; 
                RECT 11.12 1.7 13.18 1.9 ; 
                RECT 13.58 1.7 15.64 1.9 ; 
                RECT 16.04 1.7 18.1 1.9 ; 
                RECT 18.5 1.7 20.56 1.9 ; 
                RECT 20.96 1.7 23.02 1.9 ; 
                RECT 23.42 1.7 25.48 1.9 ; 
                RECT 25.88 1.7 27.94 1.9 ; 
                RECT 28.34 1.7 30.4 1.9 ; 
                RECT 30.8 1.7 32.86 1.9 ; 
                RECT 3.74 6.86 5.8 7.06 ; 
                RECT 6.2 6.86 8.26 7.06 ; 
                RECT 8.66 6.86 10.72 7.06 ; 
                RECT 11.12 6.86 13.18 7.06 ; 
                RECT 13.58 6.86 15.64 7.06 ; 
                RECT 16.04 6.86 18.1 7.06 ; 
                RECT 18.5 6.86 20.56 7.06 ; 
                RECT 20.96 6.86 23.02 7.06 ; 
                RECT 23.42 6.86 25.48 7.06 ; 
                RECT 25.88 6.86 27.94 7.06 ; 
                RECT 28.34 6.86 30.4 7.06 ; 
                RECT 30.8 6.86 32.86 7.06 ; 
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
            RECT 28.41 1.9 28.57 3.07 ; 
            RECT 29.29 2.13 29.45 3.3 ; 
            RECT 30.17 1.9 30.33 3.07 ; 
            RECT 28.34 3.3 30.4 3.5 ; 
            RECT 30.87 1.9 31.03 3.07 ; 
            RECT 31.75 2.13 31.91 3.3 ; 
            RECT 32.63 1.9 32.79 3.07 ; 
            RECT 30.8 3.3 32.86 3.5 ; 
            RECT 33.33 1.9 33.49 3.07 ; 
            RECT 34.21 2.13 34.37 3.3 ; 
            RECT 35.09 1.9 35.25 3.07 ; 
            RECT 33.26 3.3 35.32 3.5 ; 
            RECT 33.26 1.7 35.32 1.9 ; 
            RECT 33.26 1.24 35.32 1.5 ; 
            RECT 35.32 3.3 35.98 3.5 ; 
            RECT 35.32 1.7 35.98 1.9 ; 
            RECT 35.32 1.24 35.98 1.5 ; 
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
            RECT 25.88 4.28 27.94 4.48 ; 
            RECT 28.41 4.48 28.57 5.65 ; 
            RECT 29.29 4.71 29.45 5.88 ; 
            RECT 30.17 4.48 30.33 5.65 ; 
            RECT 28.34 4.28 30.4 4.48 ; 
            RECT 30.87 4.48 31.03 5.65 ; 
            RECT 31.75 4.71 31.91 5.88 ; 
            RECT 32.63 4.48 32.79 5.65 ; 
            RECT 30.8 4.28 32.86 4.48 ; 
            RECT 33.33 4.48 33.49 5.65 ; 
            RECT 34.21 4.71 34.37 5.88 ; 
            RECT 35.09 4.48 35.25 5.65 ; 
            RECT 33.26 5.88 35.32 6.08 ; 
            RECT 33.26 4.28 35.32 4.48 ; 
            RECT 33.26 3.82 35.32 4.08 ; 
            RECT 35.32 5.88 35.98 6.08 ; 
            RECT 35.32 4.28 35.98 4.48 ; 
            RECT 35.32 3.82 35.98 4.08 ; 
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
            RECT 13.65 7.06 13.81 8.23 ; 
            RECT 14.53 7.29 14.69 8.46 ; 
            RECT 15.41 7.06 15.57 8.23 ; 
            RECT 13.58 8.46 15.64 8.66 ; 
            RECT 16.11 7.06 16.27 8.23 ; 
            RECT 16.99 7.29 17.15 8.46 ; 
            RECT 17.87 7.06 18.03 8.23 ; 
            RECT 16.04 8.46 18.1 8.66 ; 
            RECT 18.57 7.06 18.73 8.23 ; 
            RECT 19.45 7.29 19.61 8.46 ; 
            RECT 20.33 7.06 20.49 8.23 ; 
            RECT 18.5 8.46 20.56 8.66 ; 
            RECT 21.03 7.06 21.19 8.23 ; 
            RECT 21.91 7.29 22.07 8.46 ; 
            RECT 22.79 7.06 22.95 8.23 ; 
            RECT 20.96 8.46 23.02 8.66 ; 
            RECT 23.49 7.06 23.65 8.23 ; 
            RECT 24.37 7.29 24.53 8.46 ; 
            RECT 25.25 7.06 25.41 8.23 ; 
            RECT 23.42 8.46 25.48 8.66 ; 
            RECT 25.95 7.06 26.11 8.23 ; 
            RECT 26.83 7.29 26.99 8.46 ; 
            RECT 27.71 7.06 27.87 8.23 ; 
            RECT 25.88 8.46 27.94 8.66 ; 
            RECT 28.41 7.06 28.57 8.23 ; 
            RECT 29.29 7.29 29.45 8.46 ; 
            RECT 30.17 7.06 30.33 8.23 ; 
            RECT 28.34 8.46 30.4 8.66 ; 
            RECT 30.87 7.06 31.03 8.23 ; 
            RECT 31.75 7.29 31.91 8.46 ; 
            RECT 32.63 7.06 32.79 8.23 ; 
            RECT 30.8 8.46 32.86 8.66 ; 
            RECT 33.33 7.06 33.49 8.23 ; 
            RECT 34.21 7.29 34.37 8.46 ; 
            RECT 35.09 7.06 35.25 8.23 ; 
            RECT 33.26 8.46 35.32 8.66 ; 
            RECT 33.26 6.86 35.32 7.06 ; 
            RECT 33.26 6.4 35.32 6.66 ; 
            RECT 35.32 8.46 35.98 8.66 ; 
            RECT 35.32 6.86 35.98 7.06 ; 
            RECT 35.32 6.4 35.98 6.66 ; 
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
            RECT 11.12 9.44 13.18 9.64 ; 
            RECT 13.65 9.64 13.81 10.81 ; 
            RECT 14.53 9.87 14.69 11.04 ; 
            RECT 15.41 9.64 15.57 10.81 ; 
            RECT 13.58 9.44 15.64 9.64 ; 
            RECT 16.11 9.64 16.27 10.81 ; 
            RECT 16.99 9.87 17.15 11.04 ; 
            RECT 17.87 9.64 18.03 10.81 ; 
            RECT 16.04 9.44 18.1 9.64 ; 
            RECT 18.57 9.64 18.73 10.81 ; 
            RECT 19.45 9.87 19.61 11.04 ; 
            RECT 20.33 9.64 20.49 10.81 ; 
            RECT 18.5 9.44 20.56 9.64 ; 
            RECT 21.03 9.64 21.19 10.81 ; 
            RECT 21.91 9.87 22.07 11.04 ; 
            RECT 22.79 9.64 22.95 10.81 ; 
            RECT 20.96 9.44 23.02 9.64 ; 
            RECT 23.49 9.64 23.65 10.81 ; 
            RECT 24.37 9.87 24.53 11.04 ; 
            RECT 25.25 9.64 25.41 10.81 ; 
            RECT 23.42 9.44 25.48 9.64 ; 
            RECT 25.95 9.64 26.11 10.81 ; 
            RECT 26.83 9.87 26.99 11.04 ; 
            RECT 27.71 9.64 27.87 10.81 ; 
            RECT 25.88 9.44 27.94 9.64 ; 
            RECT 28.41 9.64 28.57 10.81 ; 
            RECT 29.29 9.87 29.45 11.04 ; 
            RECT 30.17 9.64 30.33 10.81 ; 
            RECT 28.34 9.44 30.4 9.64 ; 
            RECT 30.87 9.64 31.03 10.81 ; 
            RECT 31.75 9.87 31.91 11.04 ; 
            RECT 32.63 9.64 32.79 10.81 ; 
            RECT 30.8 9.44 32.86 9.64 ; 
            RECT 33.33 9.64 33.49 10.81 ; 
            RECT 34.21 9.87 34.37 11.04 ; 
            RECT 35.09 9.64 35.25 10.81 ; 
            RECT 33.26 11.04 35.32 11.24 ; 
            RECT 33.26 9.44 35.32 9.64 ; 
            RECT 33.26 8.98 35.32 9.24 ; 
            RECT 35.32 11.04 35.98 11.24 ; 
            RECT 35.32 9.44 35.98 9.64 ; 
            RECT 35.32 8.98 35.98 9.24 ; 
            RECT 1.28 1.7 35.32 1.9 ; 
            RECT 3.74 1.24 32.86 1.5 ; 
            RECT 3.74 3.82 32.86 4.08 ; 
            RECT 1.28 6.86 35.32 7.06 ; 
            RECT 3.74 6.4 32.86 6.66 ; 
            RECT 3.74 8.98 32.86 9.24 ; 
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
            RECT 27.24 3.255 27.53 3.545 ; 
            RECT 27.645 5.035 27.935 5.325 ; 
            RECT 29.7 3.255 29.99 3.545 ; 
            RECT 30.105 5.035 30.395 5.325 ; 
            RECT 32.16 3.255 32.45 3.545 ; 
            RECT 32.565 5.035 32.855 5.325 ; 
            RECT 5.1 8.415 5.39 8.705 ; 
            RECT 5.505 10.195 5.795 10.485 ; 
            RECT 7.56 8.415 7.85 8.705 ; 
            RECT 7.965 10.195 8.255 10.485 ; 
            RECT 10.02 8.415 10.31 8.705 ; 
            RECT 10.425 10.195 10.715 10.485 ; 
            RECT 12.48 8.415 12.77 8.705 ; 
            RECT 12.885 10.195 13.175 10.485 ; 
            RECT 14.94 8.415 15.23 8.705 ; 
            RECT 15.345 10.195 15.635 10.485 ; 
            RECT 17.4 8.415 17.69 8.705 ; 
            RECT 17.805 10.195 18.095 10.485 ; 
            RECT 19.86 8.415 20.15 8.705 ; 
            RECT 20.265 10.195 20.555 10.485 ; 
            RECT 22.32 8.415 22.61 8.705 ; 
            RECT 22.725 10.195 23.015 10.485 ; 
            RECT 24.78 8.415 25.07 8.705 ; 
            RECT 25.185 10.195 25.475 10.485 ; 
            RECT 27.24 8.415 27.53 8.705 ; 
            RECT 27.645 10.195 27.935 10.485 ; 
            RECT 29.7 8.415 29.99 8.705 ; 
            RECT 30.105 10.195 30.395 10.485 ; 
            RECT 32.16 8.415 32.45 8.705 ; 
            RECT 32.565 10.195 32.855 10.485 ; 
            RECT 4.15 5.835 4.44 6.125 ; 
            RECT 4.15 10.995 4.44 11.285 ; 
            RECT 6.61 1.225 6.9 1.515 ; 
            RECT 6.61 5.835 6.9 6.125 ; 
            RECT 6.61 6.385 6.9 6.675 ; 
            RECT 6.61 10.995 6.9 11.285 ; 
            RECT 9.07 5.835 9.36 6.125 ; 
            RECT 9.07 10.995 9.36 11.285 ; 
            RECT 11.53 5.835 11.82 6.125 ; 
            RECT 11.53 10.995 11.82 11.285 ; 
            RECT 13.99 1.225 14.28 1.515 ; 
            RECT 13.99 5.835 14.28 6.125 ; 
            RECT 13.99 6.385 14.28 6.675 ; 
            RECT 13.99 10.995 14.28 11.285 ; 
            RECT 16.45 5.835 16.74 6.125 ; 
            RECT 16.45 10.995 16.74 11.285 ; 
            RECT 18.91 5.835 19.2 6.125 ; 
            RECT 18.91 10.995 19.2 11.285 ; 
            RECT 21.37 1.225 21.66 1.515 ; 
            RECT 21.37 5.835 21.66 6.125 ; 
            RECT 21.37 6.385 21.66 6.675 ; 
            RECT 21.37 10.995 21.66 11.285 ; 
            RECT 23.83 5.835 24.12 6.125 ; 
            RECT 23.83 10.995 24.12 11.285 ; 
            RECT 26.29 5.835 26.58 6.125 ; 
            RECT 26.29 10.995 26.58 11.285 ; 
            RECT 28.75 1.225 29.04 1.515 ; 
            RECT 28.75 5.835 29.04 6.125 ; 
            RECT 28.75 6.385 29.04 6.675 ; 
            RECT 28.75 10.995 29.04 11.285 ; 
            RECT 31.21 5.835 31.5 6.125 ; 
            RECT 31.21 10.995 31.5 11.285 ; 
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
            RECT 27.24 3.255 27.53 3.545 ; 
            RECT 27.285 3.3 27.485 5.28 ; 
            RECT 27.24 5.035 27.935 5.325 ; 
            RECT 27.645 5.035 27.935 5.325 ; 
            RECT 29.7 3.255 29.99 3.545 ; 
            RECT 29.745 3.3 29.945 5.28 ; 
            RECT 29.7 5.035 30.395 5.325 ; 
            RECT 30.105 5.035 30.395 5.325 ; 
            RECT 32.16 3.255 32.45 3.545 ; 
            RECT 32.205 3.3 32.405 5.28 ; 
            RECT 32.16 5.035 32.855 5.325 ; 
            RECT 32.565 5.035 32.855 5.325 ; 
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
            RECT 12.48 8.415 12.77 8.705 ; 
            RECT 12.525 8.46 12.725 10.44 ; 
            RECT 12.48 10.195 13.175 10.485 ; 
            RECT 12.885 10.195 13.175 10.485 ; 
            RECT 14.94 8.415 15.23 8.705 ; 
            RECT 14.985 8.46 15.185 10.44 ; 
            RECT 14.94 10.195 15.635 10.485 ; 
            RECT 15.345 10.195 15.635 10.485 ; 
            RECT 17.4 8.415 17.69 8.705 ; 
            RECT 17.445 8.46 17.645 10.44 ; 
            RECT 17.4 10.195 18.095 10.485 ; 
            RECT 17.805 10.195 18.095 10.485 ; 
            RECT 19.86 8.415 20.15 8.705 ; 
            RECT 19.905 8.46 20.105 10.44 ; 
            RECT 19.86 10.195 20.555 10.485 ; 
            RECT 20.265 10.195 20.555 10.485 ; 
            RECT 22.32 8.415 22.61 8.705 ; 
            RECT 22.365 8.46 22.565 10.44 ; 
            RECT 22.32 10.195 23.015 10.485 ; 
            RECT 22.725 10.195 23.015 10.485 ; 
            RECT 24.78 8.415 25.07 8.705 ; 
            RECT 24.825 8.46 25.025 10.44 ; 
            RECT 24.78 10.195 25.475 10.485 ; 
            RECT 25.185 10.195 25.475 10.485 ; 
            RECT 27.24 8.415 27.53 8.705 ; 
            RECT 27.285 8.46 27.485 10.44 ; 
            RECT 27.24 10.195 27.935 10.485 ; 
            RECT 27.645 10.195 27.935 10.485 ; 
            RECT 29.7 8.415 29.99 8.705 ; 
            RECT 29.745 8.46 29.945 10.44 ; 
            RECT 29.7 10.195 30.395 10.485 ; 
            RECT 30.105 10.195 30.395 10.485 ; 
            RECT 32.16 8.415 32.45 8.705 ; 
            RECT 32.205 8.46 32.405 10.44 ; 
            RECT 32.16 10.195 32.855 10.485 ; 
            RECT 32.565 10.195 32.855 10.485 ; 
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
            RECT 11.53 5.835 11.82 6.125 ; 
            RECT 11.53 10.995 11.82 11.285 ; 
            RECT 11.575 5.88 11.775 12.76 ; 
            RECT 11.53 12.515 11.82 12.805 ; 
            RECT 13.99 1.225 14.28 1.515 ; 
            RECT 13.99 5.835 14.28 6.125 ; 
            RECT 13.99 6.385 14.28 6.675 ; 
            RECT 13.99 10.995 14.28 11.285 ; 
            RECT 14.035 1.27 14.235 12.16 ; 
            RECT 13.99 11.915 14.28 12.205 ; 
            RECT 16.45 5.835 16.74 6.125 ; 
            RECT 16.45 10.995 16.74 11.285 ; 
            RECT 16.495 5.88 16.695 12.76 ; 
            RECT 16.45 12.515 16.74 12.805 ; 
            RECT 18.91 5.835 19.2 6.125 ; 
            RECT 18.91 10.995 19.2 11.285 ; 
            RECT 18.955 5.88 19.155 12.76 ; 
            RECT 18.91 12.515 19.2 12.805 ; 
            RECT 21.37 1.225 21.66 1.515 ; 
            RECT 21.37 5.835 21.66 6.125 ; 
            RECT 21.37 6.385 21.66 6.675 ; 
            RECT 21.37 10.995 21.66 11.285 ; 
            RECT 21.415 1.27 21.615 12.16 ; 
            RECT 21.37 11.915 21.66 12.205 ; 
            RECT 23.83 5.835 24.12 6.125 ; 
            RECT 23.83 10.995 24.12 11.285 ; 
            RECT 23.875 5.88 24.075 12.76 ; 
            RECT 23.83 12.515 24.12 12.805 ; 
            RECT 26.29 5.835 26.58 6.125 ; 
            RECT 26.29 10.995 26.58 11.285 ; 
            RECT 26.335 5.88 26.535 12.76 ; 
            RECT 26.29 12.515 26.58 12.805 ; 
            RECT 28.75 1.225 29.04 1.515 ; 
            RECT 28.75 5.835 29.04 6.125 ; 
            RECT 28.75 6.385 29.04 6.675 ; 
            RECT 28.75 10.995 29.04 11.285 ; 
            RECT 28.795 1.27 28.995 12.16 ; 
            RECT 28.75 11.915 29.04 12.205 ; 
            RECT 31.21 5.835 31.5 6.125 ; 
            RECT 31.21 10.995 31.5 11.285 ; 
            RECT 31.255 5.88 31.455 12.76 ; 
            RECT 31.21 12.515 31.5 12.805 ; 
            RECT 4.625 3.805 4.915 4.095 ; 
            RECT 4.625 8.965 4.915 9.255 ; 
            RECT 4.67 3.85 4.87 9.21 ; 
        LAYER Metal3 ;
            RECT 4.15 12.515 4.44 12.805 ; 
            RECT 6.61 11.915 6.9 12.205 ; 
            RECT 9.07 12.515 9.36 12.805 ; 
            RECT 11.53 12.515 11.82 12.805 ; 
            RECT 13.99 11.915 14.28 12.205 ; 
            RECT 16.45 12.515 16.74 12.805 ; 
            RECT 18.91 12.515 19.2 12.805 ; 
            RECT 21.37 11.915 21.66 12.205 ; 
            RECT 23.83 12.515 24.12 12.805 ; 
            RECT 26.29 12.515 26.58 12.805 ; 
            RECT 28.75 11.915 29.04 12.205 ; 
            RECT 31.21 12.515 31.5 12.805 ; 
            RECT 4.195 11.96 31.455 12.16 ; 
            RECT 4.195 12.56 31.455 12.76 ; 
    END 
END pmirror_2x4 
END LIBRARY 

