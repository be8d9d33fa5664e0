# pmirror_1x1_w30_l3_nf2_cw12_cl0p6_cnf2: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO pmirror_1x1_w30_l3_nf2_cw12_cl0p6_cnf2 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 39.46 BY 27.245 ;
    PIN IREF 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.74 1.24 15.8 1.5 ; 
                RECT 16.2 1.24 23.26 1.5 ; 
                RECT 23.66 1.24 30.72 1.5 ; 
                RECT 16.2 25.48 18.46 25.68 ; 
        END 
    END IREF 
    PIN OUT1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.74 25.48 11 25.68 ; 
                RECT 23.66 25.48 25.92 25.68 ; 
        END 
    END OUT1 
    PIN VCASC 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.74 18.42 11 18.68 ; 
                RECT 16.2 18.42 18.46 18.68 ; 
                RECT 23.66 18.42 25.92 18.68 ; 
        END 
    END VCASC 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.62 0.64 38.84 0.9 ; 
                RECT 0.62 17.82 38.84 18.08 ; 
                RECT 0.62 0.62 0.88 25.68 ; 
                RECT 38.58 0.62 38.84 25.68 ; 
                RECT 8.74 1.7 15.8 1.9 ; 
                RECT 16.2 1.7 23.26 1.9 ; 
                RECT 23.66 1.7 30.72 1.9 ; 
        END 
    END VDD 
    OBS 
        LAYER Metal1 ;
            RECT 1.35 1.9 1.51 17.04 ; 
            RECT 4.73 2.16 4.89 17.3 ; 
            RECT 8.11 1.9 8.27 17.04 ; 
            RECT 1.28 17.3 8.34 17.5 ; 
            RECT 1.28 1.7 8.34 1.9 ; 
            RECT 1.28 1.24 8.34 1.5 ; 
            RECT 0.62 17.3 1.28 17.5 ; 
            RECT 0.62 1.7 1.28 1.9 ; 
            RECT 0.62 1.24 1.28 1.5 ; 
            RECT 8.81 1.9 8.97 17.04 ; 
            RECT 12.19 2.16 12.35 17.3 ; 
            RECT 15.57 1.9 15.73 17.04 ; 
            RECT 8.74 17.3 15.8 17.5 ; 
            RECT 16.27 1.9 16.43 17.04 ; 
            RECT 19.65 2.16 19.81 17.3 ; 
            RECT 23.03 1.9 23.19 17.04 ; 
            RECT 16.2 17.3 23.26 17.5 ; 
            RECT 23.73 1.9 23.89 17.04 ; 
            RECT 27.11 2.16 27.27 17.3 ; 
            RECT 30.49 1.9 30.65 17.04 ; 
            RECT 23.66 17.3 30.72 17.5 ; 
            RECT 31.19 1.9 31.35 17.04 ; 
            RECT 34.57 2.16 34.73 17.3 ; 
            RECT 37.95 1.9 38.11 17.04 ; 
            RECT 31.12 17.3 38.18 17.5 ; 
            RECT 31.12 1.7 38.18 1.9 ; 
            RECT 31.12 1.24 38.18 1.5 ; 
            RECT 38.18 17.3 38.84 17.5 ; 
            RECT 38.18 1.7 38.84 1.9 ; 
            RECT 38.18 1.24 38.84 1.5 ; 
            RECT 1.35 19.08 1.51 25.13 ; 
            RECT 2.33 19.43 2.49 25.48 ; 
            RECT 3.31 19.08 3.47 25.13 ; 
            RECT 1.28 25.48 3.54 25.68 ; 
            RECT 1.28 18.88 3.54 19.08 ; 
            RECT 1.28 18.42 3.54 18.68 ; 
            RECT 0.62 25.48 1.28 25.68 ; 
            RECT 0.62 18.88 1.28 19.08 ; 
            RECT 0.62 18.42 1.28 18.68 ; 
            RECT 8.81 19.08 8.97 25.13 ; 
            RECT 9.79 19.43 9.95 25.48 ; 
            RECT 10.77 19.08 10.93 25.13 ; 
            RECT 8.74 18.88 11 19.08 ; 
            RECT 16.27 19.08 16.43 25.13 ; 
            RECT 17.25 19.43 17.41 25.48 ; 
            RECT 18.23 19.08 18.39 25.13 ; 
            RECT 16.2 18.88 18.46 19.08 ; 
            RECT 23.73 19.08 23.89 25.13 ; 
            RECT 24.71 19.43 24.87 25.48 ; 
            RECT 25.69 19.08 25.85 25.13 ; 
            RECT 23.66 18.88 25.92 19.08 ; 
            RECT 31.19 19.08 31.35 25.13 ; 
            RECT 32.17 19.43 32.33 25.48 ; 
            RECT 33.15 19.08 33.31 25.13 ; 
            RECT 31.12 25.48 33.38 25.68 ; 
            RECT 31.12 18.88 33.38 19.08 ; 
            RECT 31.12 18.42 33.38 18.68 ; 
            RECT 33.38 25.48 38.84 25.68 ; 
            RECT 33.38 18.88 38.84 19.08 ; 
            RECT 33.38 18.42 38.84 18.68 ; 
            RECT 1.28 1.7 38.18 1.9 ; 
            RECT 8.74 1.24 30.72 1.5 ; 
            RECT 8.74 18.42 25.92 18.68 ; 
            RECT 10.3 17.255 10.59 17.545 ; 
            RECT 10.705 22.135 10.995 22.425 ; 
            RECT 17.76 17.255 18.05 17.545 ; 
            RECT 18.165 22.135 18.455 22.425 ; 
            RECT 25.22 17.255 25.51 17.545 ; 
            RECT 25.625 22.135 25.915 22.425 ; 
            RECT 9.15 25.435 9.44 25.725 ; 
            RECT 16.61 1.225 16.9 1.515 ; 
            RECT 16.61 25.435 16.9 25.725 ; 
            RECT 24.07 25.435 24.36 25.725 ; 
        LAYER Metal2 ;
            RECT 10.3 17.255 10.59 17.545 ; 
            RECT 10.345 17.3 10.545 22.38 ; 
            RECT 10.3 22.135 10.995 22.425 ; 
            RECT 10.705 22.135 10.995 22.425 ; 
            RECT 17.76 17.255 18.05 17.545 ; 
            RECT 17.805 17.3 18.005 22.38 ; 
            RECT 17.76 22.135 18.455 22.425 ; 
            RECT 18.165 22.135 18.455 22.425 ; 
            RECT 25.22 17.255 25.51 17.545 ; 
            RECT 25.265 17.3 25.465 22.38 ; 
            RECT 25.22 22.135 25.915 22.425 ; 
            RECT 25.625 22.135 25.915 22.425 ; 
            RECT 9.15 25.435 9.44 25.725 ; 
            RECT 9.195 25.48 9.395 27.2 ; 
            RECT 9.15 26.955 9.44 27.245 ; 
            RECT 16.61 1.225 16.9 1.515 ; 
            RECT 16.61 25.435 16.9 25.725 ; 
            RECT 16.655 1.27 16.855 26.6 ; 
            RECT 16.61 26.355 16.9 26.645 ; 
            RECT 24.07 25.435 24.36 25.725 ; 
            RECT 24.115 25.48 24.315 27.2 ; 
            RECT 24.07 26.955 24.36 27.245 ; 
        LAYER Metal3 ;
            RECT 9.15 26.955 9.44 27.245 ; 
            RECT 16.61 26.355 16.9 26.645 ; 
            RECT 24.07 26.955 24.36 27.245 ; 
            RECT 9.195 26.4 24.315 26.6 ; 
            RECT 9.195 27 24.315 27.2 ; 
    END 
END pmirror_1x1_w30_l3_nf2_cw12_cl0p6_cnf2 
END LIBRARY 

