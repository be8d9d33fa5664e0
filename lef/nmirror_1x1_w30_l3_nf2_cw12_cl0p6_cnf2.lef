# nmirror_1x1_w30_l3_nf2_cw12_cl0p6_cnf2: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO nmirror_1x1_w30_l3_nf2_cw12_cl0p6_cnf2 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 39.02 BY 26.805 ;
    PIN IREF 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.52 1.02 15.58 1.28 ; 
                RECT 15.98 1.02 23.04 1.28 ; 
                RECT 23.44 1.02 30.5 1.28 ; 
                RECT 15.98 25.26 18.24 25.46 ; 
        END 
    END IREF 
    PIN OUT1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.52 25.26 10.78 25.46 ; 
                RECT 23.44 25.26 25.7 25.46 ; 
        END 
    END OUT1 
    PIN VCASC 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.52 18.2 10.78 18.46 ; 
                RECT 15.98 18.2 18.24 18.46 ; 
                RECT 23.44 18.2 25.7 18.46 ; 
        END 
    END VCASC 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.4 0.42 38.62 0.68 ; 
                RECT 0.4 17.6 38.62 17.86 ; 
                RECT 0.4 0.4 0.66 25.46 ; 
                RECT 38.36 0.4 38.62 25.46 ; 
                RECT 8.52 1.48 15.58 1.68 ; 
                RECT 15.98 1.48 23.04 1.68 ; 
                RECT 23.44 1.48 30.5 1.68 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 1.13 1.68 1.29 16.82 ; 
            RECT 4.51 1.94 4.67 17.08 ; 
            RECT 7.89 1.68 8.05 16.82 ; 
            RECT 1.06 17.08 8.12 17.28 ; 
            RECT 1.06 1.48 8.12 1.68 ; 
            RECT 1.06 1.02 8.12 1.28 ; 
            RECT 0.4 17.08 1.06 17.28 ; 
            RECT 0.4 1.48 1.06 1.68 ; 
            RECT 0.4 1.02 1.06 1.28 ; 
            RECT 8.59 1.68 8.75 16.82 ; 
            RECT 11.97 1.94 12.13 17.08 ; 
            RECT 15.35 1.68 15.51 16.82 ; 
            RECT 8.52 17.08 15.58 17.28 ; 
            RECT 16.05 1.68 16.21 16.82 ; 
            RECT 19.43 1.94 19.59 17.08 ; 
            RECT 22.81 1.68 22.97 16.82 ; 
            RECT 15.98 17.08 23.04 17.28 ; 
            RECT 23.51 1.68 23.67 16.82 ; 
            RECT 26.89 1.94 27.05 17.08 ; 
            RECT 30.27 1.68 30.43 16.82 ; 
            RECT 23.44 17.08 30.5 17.28 ; 
            RECT 30.97 1.68 31.13 16.82 ; 
            RECT 34.35 1.94 34.51 17.08 ; 
            RECT 37.73 1.68 37.89 16.82 ; 
            RECT 30.9 17.08 37.96 17.28 ; 
            RECT 30.9 1.48 37.96 1.68 ; 
            RECT 30.9 1.02 37.96 1.28 ; 
            RECT 37.96 17.08 38.62 17.28 ; 
            RECT 37.96 1.48 38.62 1.68 ; 
            RECT 37.96 1.02 38.62 1.28 ; 
            RECT 1.13 18.86 1.29 24.91 ; 
            RECT 2.11 19.21 2.27 25.26 ; 
            RECT 3.09 18.86 3.25 24.91 ; 
            RECT 1.06 25.26 3.32 25.46 ; 
            RECT 1.06 18.66 3.32 18.86 ; 
            RECT 1.06 18.2 3.32 18.46 ; 
            RECT 0.4 25.26 1.06 25.46 ; 
            RECT 0.4 18.66 1.06 18.86 ; 
            RECT 0.4 18.2 1.06 18.46 ; 
            RECT 8.59 18.86 8.75 24.91 ; 
            RECT 9.57 19.21 9.73 25.26 ; 
            RECT 10.55 18.86 10.71 24.91 ; 
            RECT 8.52 18.66 10.78 18.86 ; 
            RECT 16.05 18.86 16.21 24.91 ; 
            RECT 17.03 19.21 17.19 25.26 ; 
            RECT 18.01 18.86 18.17 24.91 ; 
            RECT 15.98 18.66 18.24 18.86 ; 
            RECT 23.51 18.86 23.67 24.91 ; 
            RECT 24.49 19.21 24.65 25.26 ; 
            RECT 25.47 18.86 25.63 24.91 ; 
            RECT 23.44 18.66 25.7 18.86 ; 
            RECT 30.97 18.86 31.13 24.91 ; 
            RECT 31.95 19.21 32.11 25.26 ; 
            RECT 32.93 18.86 33.09 24.91 ; 
            RECT 30.9 25.26 33.16 25.46 ; 
            RECT 30.9 18.66 33.16 18.86 ; 
            RECT 30.9 18.2 33.16 18.46 ; 
            RECT 33.16 25.26 38.62 25.46 ; 
            RECT 33.16 18.66 38.62 18.86 ; 
            RECT 33.16 18.2 38.62 18.46 ; 
            RECT 1.06 1.48 37.96 1.68 ; 
            RECT 8.52 1.02 30.5 1.28 ; 
            RECT 8.52 18.2 25.7 18.46 ; 
            RECT 10.08 17.035 10.37 17.325 ; 
            RECT 10.485 21.915 10.775 22.205 ; 
            RECT 17.54 17.035 17.83 17.325 ; 
            RECT 17.945 21.915 18.235 22.205 ; 
            RECT 25 17.035 25.29 17.325 ; 
            RECT 25.405 21.915 25.695 22.205 ; 
            RECT 8.93 25.215 9.22 25.505 ; 
            RECT 16.39 1.005 16.68 1.295 ; 
            RECT 16.39 25.215 16.68 25.505 ; 
            RECT 23.85 25.215 24.14 25.505 ; 
        LAYER Metal2 ;
            RECT 10.08 17.035 10.37 17.325 ; 
            RECT 10.125 17.08 10.325 22.16 ; 
            RECT 10.08 21.915 10.775 22.205 ; 
            RECT 10.485 21.915 10.775 22.205 ; 
            RECT 17.54 17.035 17.83 17.325 ; 
            RECT 17.585 17.08 17.785 22.16 ; 
            RECT 17.54 21.915 18.235 22.205 ; 
            RECT 17.945 21.915 18.235 22.205 ; 
            RECT 25 17.035 25.29 17.325 ; 
            RECT 25.045 17.08 25.245 22.16 ; 
            RECT 25 21.915 25.695 22.205 ; 
            RECT 25.405 21.915 25.695 22.205 ; 
            RECT 8.93 25.215 9.22 25.505 ; 
            RECT 8.975 25.26 9.175 26.76 ; 
            RECT 8.93 26.515 9.22 26.805 ; 
            RECT 16.39 1.005 16.68 1.295 ; 
            RECT 16.39 25.215 16.68 25.505 ; 
            RECT 16.435 1.05 16.635 26.16 ; 
            RECT 16.39 25.915 16.68 26.205 ; 
            RECT 23.85 25.215 24.14 25.505 ; 
            RECT 23.895 25.26 24.095 26.76 ; 
            RECT 23.85 26.515 24.14 26.805 ; 
        LAYER Metal3 ;
            RECT 8.93 26.515 9.22 26.805 ; 
            RECT 16.39 25.915 16.68 26.205 ; 
            RECT 23.85 26.515 24.14 26.805 ; 
            RECT 8.975 25.96 24.095 26.16 ; 
            RECT 8.975 26.56 24.095 26.76 ; 
    END 
END nmirror_1x1_w30_l3_nf2_cw12_cl0p6_cnf2 
END LIBRARY 

