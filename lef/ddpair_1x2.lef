# ddpair_1x2: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO ddpair_1x2 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 36.16 BY 16.71 ;
    PIN G1P 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.52 5.545 5.58 5.805 ; 
                RECT 30.58 5.545 32.64 5.805 ; 
                RECT 15.82 8.125 17.88 8.385 ; 
                RECT 18.28 8.125 20.34 8.385 ; 
        END 
    END G1P 
    PIN G1N 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.98 5.545 8.04 5.805 ; 
                RECT 28.12 5.545 30.18 5.805 ; 
                RECT 13.36 8.125 15.42 8.385 ; 
                RECT 20.74 8.125 22.8 8.385 ; 
        END 
    END G1N 
    PIN G2P 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.44 5.545 10.5 5.805 ; 
                RECT 25.66 5.545 27.72 5.805 ; 
                RECT 10.9 8.125 12.96 8.385 ; 
                RECT 23.2 8.125 25.26 8.385 ; 
        END 
    END G2P 
    PIN G2N 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 10.9 5.545 12.96 5.805 ; 
                RECT 23.2 5.545 25.26 5.805 ; 
                RECT 8.44 8.125 10.5 8.385 ; 
                RECT 25.66 8.125 27.72 8.385 ; 
        END 
    END G2N 
    PIN G3P 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 13.36 5.545 15.42 5.805 ; 
                RECT 20.74 5.545 22.8 5.805 ; 
                RECT 5.98 8.125 8.04 8.385 ; 
                RECT 28.12 8.125 30.18 8.385 ; 
        END 
    END G3P 
    PIN G3N 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 15.82 5.545 17.88 5.805 ; 
                RECT 18.28 5.545 20.34 5.805 ; 
                RECT 3.52 8.125 5.58 8.385 ; 
                RECT 30.58 8.125 32.64 8.385 ; 
        END 
    END G3N 
    PIN DP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.52 7.605 5.58 7.805 ; 
                RECT 8.44 7.605 10.5 7.805 ; 
                RECT 13.36 7.605 15.42 7.805 ; 
                RECT 20.74 7.605 22.8 7.805 ; 
                RECT 25.66 7.605 27.72 7.805 ; 
                RECT 30.58 7.605 32.64 7.805 ; 
                RECT 5.98 10.185 8.04 10.385 ; 
                RECT 10.9 10.185 12.96 10.385 ; 
                RECT 15.82 10.185 17.88 10.385 ; 
                RECT 18.28 10.185 20.34 10.385 ; 
                RECT 23.2 10.185 25.26 10.385 ; 
                RECT 28.12 10.185 30.18 10.385 ; 
        END 
    END DP 
    PIN DN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.98 7.605 8.04 7.805 ; 
                RECT 10.9 7.605 12.96 7.805 ; 
                RECT 15.82 7.605 17.88 7.805 ; 
                RECT 18.28 7.605 20.34 7.805 ; 
                RECT 23.2 7.605 25.26 7.805 ; 
                RECT 28.12 7.605 30.18 7.805 ; 
                RECT 3.52 10.185 5.58 10.385 ; 
                RECT 8.44 10.185 10.5 10.385 ; 
                RECT 13.36 10.185 15.42 10.385 ; 
                RECT 20.74 10.185 22.8 10.385 ; 
                RECT 25.66 10.185 27.72 10.385 ; 
                RECT 30.58 10.185 32.64 10.385 ; 
        END 
    END DN 
    PIN S1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.52 6.005 5.58 6.205 ; 
                RECT 5.98 6.005 8.04 6.205 ; 
                RECT 28.12 6.005 30.18 6.205 ; 
                RECT 30.58 6.005 32.64 6.205 ; 
                RECT 13.36 8.585 15.42 8.785 ; 
                RECT 15.82 8.585 17.88 8.785 ; 
                RECT 18.28 8.585 20.34 8.785 ; 
                RECT 20.74 8.585 22.8 8.785 ; 
        END 
    END S1 
    PIN S2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.44 6.005 10.5 6.205 ; 
                RECT 10.9 6.005 12.96 6.205 ; 
                RECT 23.2 6.005 25.26 6.205 ; 
                RECT 25.66 6.005 27.72 6.205 ; 
                RECT 8.44 8.585 10.5 8.785 ; 
                RECT 10.9 8.585 12.96 8.785 ; 
                RECT 23.2 8.585 25.26 8.785 ; 
                RECT 25.66 8.585 27.72 8.785 ; 
        END 
    END S2 
    PIN S3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 13.36 6.005 15.42 6.205 ; 
                RECT 15.82 6.005 17.88 6.205 ; 
                RECT 18.28 6.005 20.34 6.205 ; 
                RECT 20.74 6.005 22.8 6.205 ; 
                RECT 3.52 8.585 5.58 8.785 ; 
                RECT 5.98 8.585 8.04 8.785 ; 
                RECT 28.12 8.585 30.18 8.785 ; 
                RECT 30.58 8.585 32.64 8.785 ; 
        END 
    END S3 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.4 2.365 35.76 2.625 ; 
                RECT 0.4 2.345 0.66 12.965 ; 
                RECT 35.5 2.345 35.76 12.965 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 1.13 3.625 1.29 4.795 ; 
            RECT 2.01 3.855 2.17 5.025 ; 
            RECT 2.89 3.625 3.05 4.795 ; 
            RECT 1.06 5.025 3.12 5.225 ; 
            RECT 1.06 3.425 3.12 3.625 ; 
            RECT 1.06 2.965 3.12 3.225 ; 
            RECT 0.4 5.025 1.06 5.225 ; 
            RECT 0.4 3.425 1.06 3.625 ; 
            RECT 0.4 2.965 1.06 3.225 ; 
            RECT 3.59 3.625 3.75 4.795 ; 
            RECT 4.47 3.855 4.63 5.025 ; 
            RECT 5.35 3.625 5.51 4.795 ; 
            RECT 3.52 5.025 5.58 5.225 ; 
            RECT 3.52 3.425 5.58 3.625 ; 
            RECT 3.52 2.965 5.58 3.225 ; 
            RECT 5.58 5.025 5.98 5.225 ; 
            RECT 5.58 3.425 5.98 3.625 ; 
            RECT 5.58 2.965 5.98 3.225 ; 
            RECT 6.05 3.625 6.21 4.795 ; 
            RECT 6.93 3.855 7.09 5.025 ; 
            RECT 7.81 3.625 7.97 4.795 ; 
            RECT 5.98 5.025 8.04 5.225 ; 
            RECT 5.98 3.425 8.04 3.625 ; 
            RECT 5.98 2.965 8.04 3.225 ; 
            RECT 8.04 5.025 8.44 5.225 ; 
            RECT 8.04 3.425 8.44 3.625 ; 
            RECT 8.04 2.965 8.44 3.225 ; 
            RECT 8.51 3.625 8.67 4.795 ; 
            RECT 9.39 3.855 9.55 5.025 ; 
            RECT 10.27 3.625 10.43 4.795 ; 
            RECT 8.44 5.025 10.5 5.225 ; 
            RECT 8.44 3.425 10.5 3.625 ; 
            RECT 8.44 2.965 10.5 3.225 ; 
            RECT 10.5 5.025 10.9 5.225 ; 
            RECT 10.5 3.425 10.9 3.625 ; 
            RECT 10.5 2.965 10.9 3.225 ; 
            RECT 10.97 3.625 11.13 4.795 ; 
            RECT 11.85 3.855 12.01 5.025 ; 
            RECT 12.73 3.625 12.89 4.795 ; 
            RECT 10.9 5.025 12.96 5.225 ; 
            RECT 10.9 3.425 12.96 3.625 ; 
            RECT 10.9 2.965 12.96 3.225 ; 
            RECT 12.96 5.025 13.36 5.225 ; 
            RECT 12.96 3.425 13.36 3.625 ; 
            RECT 12.96 2.965 13.36 3.225 ; 
            RECT 13.43 3.625 13.59 4.795 ; 
            RECT 14.31 3.855 14.47 5.025 ; 
            RECT 15.19 3.625 15.35 4.795 ; 
            RECT 13.36 5.025 15.42 5.225 ; 
            RECT 13.36 3.425 15.42 3.625 ; 
            RECT 13.36 2.965 15.42 3.225 ; 
            RECT 15.42 5.025 15.82 5.225 ; 
            RECT 15.42 3.425 15.82 3.625 ; 
            RECT 15.42 2.965 15.82 3.225 ; 
            RECT 15.89 3.625 16.05 4.795 ; 
            RECT 16.77 3.855 16.93 5.025 ; 
            RECT 17.65 3.625 17.81 4.795 ; 
            RECT 15.82 5.025 17.88 5.225 ; 
            RECT 15.82 3.425 17.88 3.625 ; 
            RECT 15.82 2.965 17.88 3.225 ; 
            RECT 17.88 5.025 18.28 5.225 ; 
            RECT 17.88 3.425 18.28 3.625 ; 
            RECT 17.88 2.965 18.28 3.225 ; 
            RECT 18.35 3.625 18.51 4.795 ; 
            RECT 19.23 3.855 19.39 5.025 ; 
            RECT 20.11 3.625 20.27 4.795 ; 
            RECT 18.28 5.025 20.34 5.225 ; 
            RECT 18.28 3.425 20.34 3.625 ; 
            RECT 18.28 2.965 20.34 3.225 ; 
            RECT 20.34 5.025 20.74 5.225 ; 
            RECT 20.34 3.425 20.74 3.625 ; 
            RECT 20.34 2.965 20.74 3.225 ; 
            RECT 20.81 3.625 20.97 4.795 ; 
            RECT 21.69 3.855 21.85 5.025 ; 
            RECT 22.57 3.625 22.73 4.795 ; 
            RECT 20.74 5.025 22.8 5.225 ; 
            RECT 20.74 3.425 22.8 3.625 ; 
            RECT 20.74 2.965 22.8 3.225 ; 
            RECT 22.8 5.025 23.2 5.225 ; 
            RECT 22.8 3.425 23.2 3.625 ; 
            RECT 22.8 2.965 23.2 3.225 ; 
            RECT 23.27 3.625 23.43 4.795 ; 
            RECT 24.15 3.855 24.31 5.025 ; 
            RECT 25.03 3.625 25.19 4.795 ; 
            RECT 23.2 5.025 25.26 5.225 ; 
            RECT 23.2 3.425 25.26 3.625 ; 
            RECT 23.2 2.965 25.26 3.225 ; 
            RECT 25.26 5.025 25.66 5.225 ; 
            RECT 25.26 3.425 25.66 3.625 ; 
            RECT 25.26 2.965 25.66 3.225 ; 
            RECT 25.73 3.625 25.89 4.795 ; 
            RECT 26.61 3.855 26.77 5.025 ; 
            RECT 27.49 3.625 27.65 4.795 ; 
            RECT 25.66 5.025 27.72 5.225 ; 
            RECT 25.66 3.425 27.72 3.625 ; 
            RECT 25.66 2.965 27.72 3.225 ; 
            RECT 27.72 5.025 28.12 5.225 ; 
            RECT 27.72 3.425 28.12 3.625 ; 
            RECT 27.72 2.965 28.12 3.225 ; 
            RECT 28.19 3.625 28.35 4.795 ; 
            RECT 29.07 3.855 29.23 5.025 ; 
            RECT 29.95 3.625 30.11 4.795 ; 
            RECT 28.12 5.025 30.18 5.225 ; 
            RECT 28.12 3.425 30.18 3.625 ; 
            RECT 28.12 2.965 30.18 3.225 ; 
            RECT 30.18 5.025 30.58 5.225 ; 
            RECT 30.18 3.425 30.58 3.625 ; 
            RECT 30.18 2.965 30.58 3.225 ; 
            RECT 30.65 3.625 30.81 4.795 ; 
            RECT 31.53 3.855 31.69 5.025 ; 
            RECT 32.41 3.625 32.57 4.795 ; 
            RECT 30.58 5.025 32.64 5.225 ; 
            RECT 30.58 3.425 32.64 3.625 ; 
            RECT 30.58 2.965 32.64 3.225 ; 
            RECT 32.64 5.025 33.04 5.225 ; 
            RECT 32.64 3.425 33.04 3.625 ; 
            RECT 32.64 2.965 33.04 3.225 ; 
            RECT 33.11 3.625 33.27 4.795 ; 
            RECT 33.99 3.855 34.15 5.025 ; 
            RECT 34.87 3.625 35.03 4.795 ; 
            RECT 33.04 5.025 35.1 5.225 ; 
            RECT 33.04 3.425 35.1 3.625 ; 
            RECT 33.04 2.965 35.1 3.225 ; 
            RECT 35.1 5.025 35.76 5.225 ; 
            RECT 35.1 3.425 35.76 3.625 ; 
            RECT 35.1 2.965 35.76 3.225 ; 
            RECT 1.13 6.205 1.29 7.375 ; 
            RECT 2.01 6.435 2.17 7.605 ; 
            RECT 2.89 6.205 3.05 7.375 ; 
            RECT 1.06 7.605 3.12 7.805 ; 
            RECT 1.06 6.005 3.12 6.205 ; 
            RECT 1.06 5.545 3.12 5.805 ; 
            RECT 0.4 7.605 1.06 7.805 ; 
            RECT 0.4 6.005 1.06 6.205 ; 
            RECT 0.4 5.545 1.06 5.805 ; 
            RECT 3.59 6.205 3.75 7.375 ; 
            RECT 4.47 6.435 4.63 7.605 ; 
            RECT 5.35 6.205 5.51 7.375 ; 
            RECT 6.05 6.205 6.21 7.375 ; 
            RECT 6.93 6.435 7.09 7.605 ; 
            RECT 7.81 6.205 7.97 7.375 ; 
            RECT 8.51 6.205 8.67 7.375 ; 
            RECT 9.39 6.435 9.55 7.605 ; 
            RECT 10.27 6.205 10.43 7.375 ; 
            RECT 10.97 6.205 11.13 7.375 ; 
            RECT 11.85 6.435 12.01 7.605 ; 
            RECT 12.73 6.205 12.89 7.375 ; 
            RECT 13.43 6.205 13.59 7.375 ; 
            RECT 14.31 6.435 14.47 7.605 ; 
            RECT 15.19 6.205 15.35 7.375 ; 
            RECT 15.89 6.205 16.05 7.375 ; 
            RECT 16.77 6.435 16.93 7.605 ; 
            RECT 17.65 6.205 17.81 7.375 ; 
            RECT 18.35 6.205 18.51 7.375 ; 
            RECT 19.23 6.435 19.39 7.605 ; 
            RECT 20.11 6.205 20.27 7.375 ; 
            RECT 20.81 6.205 20.97 7.375 ; 
            RECT 21.69 6.435 21.85 7.605 ; 
            RECT 22.57 6.205 22.73 7.375 ; 
            RECT 23.27 6.205 23.43 7.375 ; 
            RECT 24.15 6.435 24.31 7.605 ; 
            RECT 25.03 6.205 25.19 7.375 ; 
            RECT 25.73 6.205 25.89 7.375 ; 
            RECT 26.61 6.435 26.77 7.605 ; 
            RECT 27.49 6.205 27.65 7.375 ; 
            RECT 28.19 6.205 28.35 7.375 ; 
            RECT 29.07 6.435 29.23 7.605 ; 
            RECT 29.95 6.205 30.11 7.375 ; 
            RECT 30.65 6.205 30.81 7.375 ; 
            RECT 31.53 6.435 31.69 7.605 ; 
            RECT 32.41 6.205 32.57 7.375 ; 
            RECT 33.11 6.205 33.27 7.375 ; 
            RECT 33.99 6.435 34.15 7.605 ; 
            RECT 34.87 6.205 35.03 7.375 ; 
            RECT 33.04 7.605 35.1 7.805 ; 
            RECT 33.04 6.005 35.1 6.205 ; 
            RECT 33.04 5.545 35.1 5.805 ; 
            RECT 35.1 7.605 35.76 7.805 ; 
            RECT 35.1 6.005 35.76 6.205 ; 
            RECT 35.1 5.545 35.76 5.805 ; 
            RECT 1.13 8.785 1.29 9.955 ; 
            RECT 2.01 9.015 2.17 10.185 ; 
            RECT 2.89 8.785 3.05 9.955 ; 
            RECT 1.06 10.185 3.12 10.385 ; 
            RECT 1.06 8.585 3.12 8.785 ; 
            RECT 1.06 8.125 3.12 8.385 ; 
            RECT 0.4 10.185 1.06 10.385 ; 
            RECT 0.4 8.585 1.06 8.785 ; 
            RECT 0.4 8.125 1.06 8.385 ; 
            RECT 3.59 8.785 3.75 9.955 ; 
            RECT 4.47 9.015 4.63 10.185 ; 
            RECT 5.35 8.785 5.51 9.955 ; 
            RECT 6.05 8.785 6.21 9.955 ; 
            RECT 6.93 9.015 7.09 10.185 ; 
            RECT 7.81 8.785 7.97 9.955 ; 
            RECT 8.51 8.785 8.67 9.955 ; 
            RECT 9.39 9.015 9.55 10.185 ; 
            RECT 10.27 8.785 10.43 9.955 ; 
            RECT 10.97 8.785 11.13 9.955 ; 
            RECT 11.85 9.015 12.01 10.185 ; 
            RECT 12.73 8.785 12.89 9.955 ; 
            RECT 13.43 8.785 13.59 9.955 ; 
            RECT 14.31 9.015 14.47 10.185 ; 
            RECT 15.19 8.785 15.35 9.955 ; 
            RECT 15.89 8.785 16.05 9.955 ; 
            RECT 16.77 9.015 16.93 10.185 ; 
            RECT 17.65 8.785 17.81 9.955 ; 
            RECT 18.35 8.785 18.51 9.955 ; 
            RECT 19.23 9.015 19.39 10.185 ; 
            RECT 20.11 8.785 20.27 9.955 ; 
            RECT 20.81 8.785 20.97 9.955 ; 
            RECT 21.69 9.015 21.85 10.185 ; 
            RECT 22.57 8.785 22.73 9.955 ; 
            RECT 23.27 8.785 23.43 9.955 ; 
            RECT 24.15 9.015 24.31 10.185 ; 
            RECT 25.03 8.785 25.19 9.955 ; 
            RECT 25.73 8.785 25.89 9.955 ; 
            RECT 26.61 9.015 26.77 10.185 ; 
            RECT 27.49 8.785 27.65 9.955 ; 
            RECT 28.19 8.785 28.35 9.955 ; 
            RECT 29.07 9.015 29.23 10.185 ; 
            RECT 29.95 8.785 30.11 9.955 ; 
            RECT 30.65 8.785 30.81 9.955 ; 
            RECT 31.53 9.015 31.69 10.185 ; 
            RECT 32.41 8.785 32.57 9.955 ; 
            RECT 33.11 8.785 33.27 9.955 ; 
            RECT 33.99 9.015 34.15 10.185 ; 
            RECT 34.87 8.785 35.03 9.955 ; 
            RECT 33.04 10.185 35.1 10.385 ; 
            RECT 33.04 8.585 35.1 8.785 ; 
            RECT 33.04 8.125 35.1 8.385 ; 
            RECT 35.1 10.185 35.76 10.385 ; 
            RECT 35.1 8.585 35.76 8.785 ; 
            RECT 35.1 8.125 35.76 8.385 ; 
            RECT 1.13 11.365 1.29 12.535 ; 
            RECT 2.01 11.595 2.17 12.765 ; 
            RECT 2.89 11.365 3.05 12.535 ; 
            RECT 1.06 12.765 3.12 12.965 ; 
            RECT 1.06 11.165 3.12 11.365 ; 
            RECT 1.06 10.705 3.12 10.965 ; 
            RECT 0.4 12.765 1.06 12.965 ; 
            RECT 0.4 11.165 1.06 11.365 ; 
            RECT 0.4 10.705 1.06 10.965 ; 
            RECT 3.59 11.365 3.75 12.535 ; 
            RECT 4.47 11.595 4.63 12.765 ; 
            RECT 5.35 11.365 5.51 12.535 ; 
            RECT 3.52 12.765 5.58 12.965 ; 
            RECT 3.52 11.165 5.58 11.365 ; 
            RECT 3.52 10.705 5.58 10.965 ; 
            RECT 5.58 12.765 5.98 12.965 ; 
            RECT 5.58 11.165 5.98 11.365 ; 
            RECT 5.58 10.705 5.98 10.965 ; 
            RECT 6.05 11.365 6.21 12.535 ; 
            RECT 6.93 11.595 7.09 12.765 ; 
            RECT 7.81 11.365 7.97 12.535 ; 
            RECT 5.98 12.765 8.04 12.965 ; 
            RECT 5.98 11.165 8.04 11.365 ; 
            RECT 5.98 10.705 8.04 10.965 ; 
            RECT 8.04 12.765 8.44 12.965 ; 
            RECT 8.04 11.165 8.44 11.365 ; 
            RECT 8.04 10.705 8.44 10.965 ; 
            RECT 8.51 11.365 8.67 12.535 ; 
            RECT 9.39 11.595 9.55 12.765 ; 
            RECT 10.27 11.365 10.43 12.535 ; 
            RECT 8.44 12.765 10.5 12.965 ; 
            RECT 8.44 11.165 10.5 11.365 ; 
            RECT 8.44 10.705 10.5 10.965 ; 
            RECT 10.5 12.765 10.9 12.965 ; 
            RECT 10.5 11.165 10.9 11.365 ; 
            RECT 10.5 10.705 10.9 10.965 ; 
            RECT 10.97 11.365 11.13 12.535 ; 
            RECT 11.85 11.595 12.01 12.765 ; 
            RECT 12.73 11.365 12.89 12.535 ; 
            RECT 10.9 12.765 12.96 12.965 ; 
            RECT 10.9 11.165 12.96 11.365 ; 
            RECT 10.9 10.705 12.96 10.965 ; 
            RECT 12.96 12.765 13.36 12.965 ; 
            RECT 12.96 11.165 13.36 11.365 ; 
            RECT 12.96 10.705 13.36 10.965 ; 
            RECT 13.43 11.365 13.59 12.535 ; 
            RECT 14.31 11.595 14.47 12.765 ; 
            RECT 15.19 11.365 15.35 12.535 ; 
            RECT 13.36 12.765 15.42 12.965 ; 
            RECT 13.36 11.165 15.42 11.365 ; 
            RECT 13.36 10.705 15.42 10.965 ; 
            RECT 15.42 12.765 15.82 12.965 ; 
            RECT 15.42 11.165 15.82 11.365 ; 
            RECT 15.42 10.705 15.82 10.965 ; 
            RECT 15.89 11.365 16.05 12.535 ; 
            RECT 16.77 11.595 16.93 12.765 ; 
            RECT 17.65 11.365 17.81 12.535 ; 
            RECT 15.82 12.765 17.88 12.965 ; 
            RECT 15.82 11.165 17.88 11.365 ; 
            RECT 15.82 10.705 17.88 10.965 ; 
            RECT 17.88 12.765 18.28 12.965 ; 
            RECT 17.88 11.165 18.28 11.365 ; 
            RECT 17.88 10.705 18.28 10.965 ; 
            RECT 18.35 11.365 18.51 12.535 ; 
            RECT 19.23 11.595 19.39 12.765 ; 
            RECT 20.11 11.365 20.27 12.535 ; 
            RECT 18.28 12.765 20.34 12.965 ; 
            RECT 18.28 11.165 20.34 11.365 ; 
            RECT 18.28 10.705 20.34 10.965 ; 
            RECT 20.34 12.765 20.74 12.965 ; 
            RECT 20.34 11.165 20.74 11.365 ; 
            RECT 20.34 10.705 20.74 10.965 ; 
            RECT 20.81 11.365 20.97 12.535 ; 
            RECT 21.69 11.595 21.85 12.765 ; 
            RECT 22.57 11.365 22.73 12.535 ; 
            RECT 20.74 12.765 22.8 12.965 ; 
            RECT 20.74 11.165 22.8 11.365 ; 
            RECT 20.74 10.705 22.8 10.965 ; 
            RECT 22.8 12.765 23.2 12.965 ; 
            RECT 22.8 11.165 23.2 11.365 ; 
            RECT 22.8 10.705 23.2 10.965 ; 
            RECT 23.27 11.365 23.43 12.535 ; 
            RECT 24.15 11.595 24.31 12.765 ; 
            RECT 25.03 11.365 25.19 12.535 ; 
            RECT 23.2 12.765 25.26 12.965 ; 
            RECT 23.2 11.165 25.26 11.365 ; 
            RECT 23.2 10.705 25.26 10.965 ; 
            RECT 25.26 12.765 25.66 12.965 ; 
            RECT 25.26 11.165 25.66 11.365 ; 
            RECT 25.26 10.705 25.66 10.965 ; 
            RECT 25.73 11.365 25.89 12.535 ; 
            RECT 26.61 11.595 26.77 12.765 ; 
            RECT 27.49 11.365 27.65 12.535 ; 
            RECT 25.66 12.765 27.72 12.965 ; 
            RECT 25.66 11.165 27.72 11.365 ; 
            RECT 25.66 10.705 27.72 10.965 ; 
            RECT 27.72 12.765 28.12 12.965 ; 
            RECT 27.72 11.165 28.12 11.365 ; 
            RECT 27.72 10.705 28.12 10.965 ; 
            RECT 28.19 11.365 28.35 12.535 ; 
            RECT 29.07 11.595 29.23 12.765 ; 
            RECT 29.95 11.365 30.11 12.535 ; 
            RECT 28.12 12.765 30.18 12.965 ; 
            RECT 28.12 11.165 30.18 11.365 ; 
            RECT 28.12 10.705 30.18 10.965 ; 
            RECT 30.18 12.765 30.58 12.965 ; 
            RECT 30.18 11.165 30.58 11.365 ; 
            RECT 30.18 10.705 30.58 10.965 ; 
            RECT 30.65 11.365 30.81 12.535 ; 
            RECT 31.53 11.595 31.69 12.765 ; 
            RECT 32.41 11.365 32.57 12.535 ; 
            RECT 30.58 12.765 32.64 12.965 ; 
            RECT 30.58 11.165 32.64 11.365 ; 
            RECT 30.58 10.705 32.64 10.965 ; 
            RECT 32.64 12.765 33.04 12.965 ; 
            RECT 32.64 11.165 33.04 11.365 ; 
            RECT 32.64 10.705 33.04 10.965 ; 
            RECT 33.11 11.365 33.27 12.535 ; 
            RECT 33.99 11.595 34.15 12.765 ; 
            RECT 34.87 11.365 35.03 12.535 ; 
            RECT 33.04 12.765 35.1 12.965 ; 
            RECT 33.04 11.165 35.1 11.365 ; 
            RECT 33.04 10.705 35.1 10.965 ; 
            RECT 35.1 12.765 35.76 12.965 ; 
            RECT 35.1 11.165 35.76 11.365 ; 
            RECT 35.1 10.705 35.76 10.965 ; 
            RECT 5.38 6.005 6.18 6.205 ; 
            RECT 10.3 6.005 11.1 6.205 ; 
            RECT 15.22 6.005 16.02 6.205 ; 
            RECT 17.68 6.005 18.48 6.205 ; 
            RECT 20.14 6.005 20.94 6.205 ; 
            RECT 25.06 6.005 25.86 6.205 ; 
            RECT 29.98 6.005 30.78 6.205 ; 
            RECT 5.38 8.585 6.18 8.785 ; 
            RECT 10.3 8.585 11.1 8.785 ; 
            RECT 15.22 8.585 16.02 8.785 ; 
            RECT 17.68 8.585 18.48 8.785 ; 
            RECT 20.14 8.585 20.94 8.785 ; 
            RECT 25.06 8.585 25.86 8.785 ; 
            RECT 29.98 8.585 30.78 8.785 ; 
            RECT 4.045 5.53 4.335 5.82 ; 
            RECT 5.085 8.11 5.375 8.4 ; 
            RECT 6.505 5.53 6.795 5.82 ; 
            RECT 7.545 8.11 7.835 8.4 ; 
            RECT 8.965 8.11 9.255 8.4 ; 
            RECT 10.005 5.53 10.295 5.82 ; 
            RECT 11.425 5.53 11.715 5.82 ; 
            RECT 12.465 8.11 12.755 8.4 ; 
            RECT 13.885 8.11 14.175 8.4 ; 
            RECT 14.925 5.53 15.215 5.82 ; 
            RECT 16.345 8.11 16.635 8.4 ; 
            RECT 17.385 5.53 17.675 5.82 ; 
            RECT 18.805 8.11 19.095 8.4 ; 
            RECT 19.845 5.53 20.135 5.82 ; 
            RECT 21.265 8.11 21.555 8.4 ; 
            RECT 22.305 5.53 22.595 5.82 ; 
            RECT 23.725 5.53 24.015 5.82 ; 
            RECT 24.765 8.11 25.055 8.4 ; 
            RECT 26.185 8.11 26.475 8.4 ; 
            RECT 27.225 5.53 27.515 5.82 ; 
            RECT 28.645 5.53 28.935 5.82 ; 
            RECT 29.685 8.11 29.975 8.4 ; 
            RECT 31.105 5.53 31.395 5.82 ; 
            RECT 32.145 8.11 32.435 8.4 ; 
            RECT 3.525 6.76 3.815 7.05 ; 
            RECT 5.985 9.34 6.275 9.63 ; 
            RECT 8.445 6.76 8.735 7.05 ; 
            RECT 8.445 9.34 8.735 9.63 ; 
            RECT 13.365 9.34 13.655 9.63 ; 
            RECT 15.825 6.76 16.115 7.05 ; 
            RECT 18.285 9.34 18.575 9.63 ; 
            RECT 20.745 6.76 21.035 7.05 ; 
            RECT 23.205 6.76 23.495 7.05 ; 
            RECT 23.205 9.34 23.495 9.63 ; 
            RECT 28.125 6.76 28.415 7.05 ; 
            RECT 30.585 9.34 30.875 9.63 ; 
            RECT 4.565 7.56 4.855 7.85 ; 
            RECT 7.025 7.56 7.315 7.85 ; 
            RECT 9.485 7.56 9.775 7.85 ; 
            RECT 11.945 7.56 12.235 7.85 ; 
            RECT 14.405 7.56 14.695 7.85 ; 
            RECT 16.865 7.56 17.155 7.85 ; 
            RECT 19.325 7.56 19.615 7.85 ; 
            RECT 21.785 7.56 22.075 7.85 ; 
            RECT 24.245 7.56 24.535 7.85 ; 
            RECT 26.705 7.56 26.995 7.85 ; 
            RECT 29.165 7.56 29.455 7.85 ; 
            RECT 31.625 7.56 31.915 7.85 ; 
            RECT 4.565 10.14 4.855 10.43 ; 
            RECT 7.025 10.14 7.315 10.43 ; 
            RECT 9.485 10.14 9.775 10.43 ; 
            RECT 11.945 10.14 12.235 10.43 ; 
            RECT 14.405 10.14 14.695 10.43 ; 
            RECT 16.865 10.14 17.155 10.43 ; 
            RECT 19.325 10.14 19.615 10.43 ; 
            RECT 21.785 10.14 22.075 10.43 ; 
            RECT 24.245 10.14 24.535 10.43 ; 
            RECT 26.705 10.14 26.995 10.43 ; 
            RECT 29.165 10.14 29.455 10.43 ; 
            RECT 31.625 10.14 31.915 10.43 ; 
        LAYER Metal2 ;
            RECT 4.045 5.53 4.335 5.82 ; 
            RECT 4.09 5.575 4.29 13.665 ; 
            RECT 5.085 8.11 5.375 8.4 ; 
            RECT 5.13 8.155 5.33 16.665 ; 
            RECT 6.505 5.53 6.795 5.82 ; 
            RECT 6.55 5.575 6.75 14.265 ; 
            RECT 7.545 8.11 7.835 8.4 ; 
            RECT 7.59 8.155 7.79 16.065 ; 
            RECT 8.965 8.11 9.255 8.4 ; 
            RECT 9.01 8.155 9.21 15.465 ; 
            RECT 10.005 5.53 10.295 5.82 ; 
            RECT 10.05 5.575 10.25 14.865 ; 
            RECT 11.425 5.53 11.715 5.82 ; 
            RECT 11.47 5.575 11.67 15.465 ; 
            RECT 12.465 8.11 12.755 8.4 ; 
            RECT 12.51 8.155 12.71 14.865 ; 
            RECT 13.885 8.11 14.175 8.4 ; 
            RECT 13.93 8.155 14.13 14.265 ; 
            RECT 14.925 5.53 15.215 5.82 ; 
            RECT 14.97 5.575 15.17 16.065 ; 
            RECT 16.345 8.11 16.635 8.4 ; 
            RECT 16.39 8.155 16.59 13.665 ; 
            RECT 17.385 5.53 17.675 5.82 ; 
            RECT 17.43 5.575 17.63 16.665 ; 
            RECT 18.805 8.11 19.095 8.4 ; 
            RECT 18.85 8.155 19.05 13.665 ; 
            RECT 19.845 5.53 20.135 5.82 ; 
            RECT 19.89 5.575 20.09 16.665 ; 
            RECT 21.265 8.11 21.555 8.4 ; 
            RECT 21.31 8.155 21.51 14.265 ; 
            RECT 22.305 5.53 22.595 5.82 ; 
            RECT 22.35 5.575 22.55 16.065 ; 
            RECT 23.725 5.53 24.015 5.82 ; 
            RECT 23.77 5.575 23.97 15.465 ; 
            RECT 24.765 8.11 25.055 8.4 ; 
            RECT 24.81 8.155 25.01 14.865 ; 
            RECT 26.185 8.11 26.475 8.4 ; 
            RECT 26.23 8.155 26.43 15.465 ; 
            RECT 27.225 5.53 27.515 5.82 ; 
            RECT 27.27 5.575 27.47 14.865 ; 
            RECT 28.645 5.53 28.935 5.82 ; 
            RECT 28.69 5.575 28.89 14.265 ; 
            RECT 29.685 8.11 29.975 8.4 ; 
            RECT 29.73 8.155 29.93 16.065 ; 
            RECT 31.105 5.53 31.395 5.82 ; 
            RECT 31.15 5.575 31.35 13.665 ; 
            RECT 32.145 8.11 32.435 8.4 ; 
            RECT 32.19 8.155 32.39 16.665 ; 
            RECT 3.525 6.76 3.815 7.05 ; 
            RECT 3.57 1.245 3.77 7.005 ; 
            RECT 5.985 9.34 6.275 9.63 ; 
            RECT 6.03 0.045 6.23 9.585 ; 
            RECT 8.445 6.76 8.735 7.05 ; 
            RECT 8.445 9.34 8.735 9.63 ; 
            RECT 8.49 0.645 8.69 9.585 ; 
            RECT 13.365 9.34 13.655 9.63 ; 
            RECT 13.41 1.245 13.61 9.585 ; 
            RECT 15.825 6.76 16.115 7.05 ; 
            RECT 15.87 0.045 16.07 7.005 ; 
            RECT 18.285 9.34 18.575 9.63 ; 
            RECT 18.33 1.245 18.53 9.585 ; 
            RECT 20.745 6.76 21.035 7.05 ; 
            RECT 20.79 0.045 20.99 7.005 ; 
            RECT 23.205 6.76 23.495 7.05 ; 
            RECT 23.205 9.34 23.495 9.63 ; 
            RECT 23.25 0.645 23.45 9.585 ; 
            RECT 28.125 6.76 28.415 7.05 ; 
            RECT 28.17 1.245 28.37 7.005 ; 
            RECT 30.585 9.34 30.875 9.63 ; 
            RECT 30.63 0.045 30.83 9.585 ; 
            RECT 4.565 7.56 4.855 7.85 ; 
            RECT 4.61 6.905 4.81 7.805 ; 
            RECT 4.565 6.86 4.855 7.15 ; 
            RECT 7.025 7.56 7.315 7.85 ; 
            RECT 7.07 6.305 7.27 7.805 ; 
            RECT 7.025 6.26 7.315 6.55 ; 
            RECT 9.485 7.56 9.775 7.85 ; 
            RECT 9.53 6.905 9.73 7.805 ; 
            RECT 9.485 6.86 9.775 7.15 ; 
            RECT 11.945 7.56 12.235 7.85 ; 
            RECT 11.99 6.305 12.19 7.805 ; 
            RECT 11.945 6.26 12.235 6.55 ; 
            RECT 14.405 7.56 14.695 7.85 ; 
            RECT 14.45 6.905 14.65 7.805 ; 
            RECT 14.405 6.86 14.695 7.15 ; 
            RECT 16.865 7.56 17.155 7.85 ; 
            RECT 16.91 6.305 17.11 7.805 ; 
            RECT 16.865 6.26 17.155 6.55 ; 
            RECT 19.325 7.56 19.615 7.85 ; 
            RECT 19.37 6.305 19.57 7.805 ; 
            RECT 19.325 6.26 19.615 6.55 ; 
            RECT 21.785 7.56 22.075 7.85 ; 
            RECT 21.83 6.905 22.03 7.805 ; 
            RECT 21.785 6.86 22.075 7.15 ; 
            RECT 24.245 7.56 24.535 7.85 ; 
            RECT 24.29 6.305 24.49 7.805 ; 
            RECT 24.245 6.26 24.535 6.55 ; 
            RECT 26.705 7.56 26.995 7.85 ; 
            RECT 26.75 6.905 26.95 7.805 ; 
            RECT 26.705 6.86 26.995 7.15 ; 
            RECT 29.165 7.56 29.455 7.85 ; 
            RECT 29.21 6.305 29.41 7.805 ; 
            RECT 29.165 6.26 29.455 6.55 ; 
            RECT 31.625 7.56 31.915 7.85 ; 
            RECT 31.67 6.905 31.87 7.805 ; 
            RECT 31.625 6.86 31.915 7.15 ; 
            RECT 4.565 10.14 4.855 10.43 ; 
            RECT 4.61 8.885 4.81 10.385 ; 
            RECT 4.565 8.84 4.855 9.13 ; 
            RECT 7.025 10.14 7.315 10.43 ; 
            RECT 7.07 9.485 7.27 10.385 ; 
            RECT 7.025 9.44 7.315 9.73 ; 
            RECT 9.485 10.14 9.775 10.43 ; 
            RECT 9.53 8.885 9.73 10.385 ; 
            RECT 9.485 8.84 9.775 9.13 ; 
            RECT 11.945 10.14 12.235 10.43 ; 
            RECT 11.99 9.485 12.19 10.385 ; 
            RECT 11.945 9.44 12.235 9.73 ; 
            RECT 14.405 10.14 14.695 10.43 ; 
            RECT 14.45 8.885 14.65 10.385 ; 
            RECT 14.405 8.84 14.695 9.13 ; 
            RECT 16.865 10.14 17.155 10.43 ; 
            RECT 16.91 9.485 17.11 10.385 ; 
            RECT 16.865 9.44 17.155 9.73 ; 
            RECT 19.325 10.14 19.615 10.43 ; 
            RECT 19.37 9.485 19.57 10.385 ; 
            RECT 19.325 9.44 19.615 9.73 ; 
            RECT 21.785 10.14 22.075 10.43 ; 
            RECT 21.83 8.885 22.03 10.385 ; 
            RECT 21.785 8.84 22.075 9.13 ; 
            RECT 24.245 10.14 24.535 10.43 ; 
            RECT 24.29 9.485 24.49 10.385 ; 
            RECT 24.245 9.44 24.535 9.73 ; 
            RECT 26.705 10.14 26.995 10.43 ; 
            RECT 26.75 8.885 26.95 10.385 ; 
            RECT 26.705 8.84 26.995 9.13 ; 
            RECT 29.165 10.14 29.455 10.43 ; 
            RECT 29.21 9.485 29.41 10.385 ; 
            RECT 29.165 9.44 29.455 9.73 ; 
            RECT 31.625 10.14 31.915 10.43 ; 
            RECT 31.67 8.885 31.87 10.385 ; 
            RECT 31.625 8.84 31.915 9.13 ; 
            RECT 1.065 6.86 1.355 7.15 ; 
            RECT 1.065 9.44 1.355 9.73 ; 
            RECT 1.11 6.905 1.31 9.685 ; 
            RECT 33.045 6.86 33.335 7.15 ; 
            RECT 33.045 9.44 33.335 9.73 ; 
            RECT 33.09 6.905 33.29 9.685 ; 
            RECT 2.105 6.26 2.395 6.55 ; 
            RECT 2.105 8.84 2.395 9.13 ; 
            RECT 2.15 6.305 2.35 9.085 ; 
            RECT 34.085 6.26 34.375 6.55 ; 
            RECT 34.085 8.84 34.375 9.13 ; 
            RECT 34.13 6.305 34.33 9.085 ; 
            RECT 6.505 14.02 6.795 14.31 ; 
            RECT 13.885 14.02 14.175 14.31 ; 
            RECT 21.265 14.02 21.555 14.31 ; 
            RECT 28.645 14.02 28.935 14.31 ; 
            RECT 4.045 13.42 4.335 13.71 ; 
            RECT 16.345 13.42 16.635 13.71 ; 
            RECT 18.805 13.42 19.095 13.71 ; 
            RECT 31.105 13.42 31.395 13.71 ; 
            RECT 8.965 15.22 9.255 15.51 ; 
            RECT 11.425 15.22 11.715 15.51 ; 
            RECT 23.725 15.22 24.015 15.51 ; 
            RECT 26.185 15.22 26.475 15.51 ; 
            RECT 10.005 14.62 10.295 14.91 ; 
            RECT 12.465 14.62 12.755 14.91 ; 
            RECT 24.765 14.62 25.055 14.91 ; 
            RECT 27.225 14.62 27.515 14.91 ; 
            RECT 5.085 16.42 5.375 16.71 ; 
            RECT 17.385 16.42 17.675 16.71 ; 
            RECT 19.845 16.42 20.135 16.71 ; 
            RECT 32.145 16.42 32.435 16.71 ; 
            RECT 7.545 15.82 7.835 16.11 ; 
            RECT 14.925 15.82 15.215 16.11 ; 
            RECT 22.305 15.82 22.595 16.11 ; 
            RECT 29.685 15.82 29.975 16.11 ; 
            RECT 3.525 1.2 3.815 1.49 ; 
            RECT 13.365 1.2 13.655 1.49 ; 
            RECT 18.285 1.2 18.575 1.49 ; 
            RECT 28.125 1.2 28.415 1.49 ; 
            RECT 8.445 0.6 8.735 0.89 ; 
            RECT 23.205 0.6 23.495 0.89 ; 
            RECT 5.985 0 6.275 0.29 ; 
            RECT 15.825 0 16.115 0.29 ; 
            RECT 20.745 0 21.035 0.29 ; 
            RECT 30.585 0 30.875 0.29 ; 
        LAYER Metal3 ;
            RECT 4.565 6.86 4.855 7.15 ; 
            RECT 7.025 6.26 7.315 6.55 ; 
            RECT 9.485 6.86 9.775 7.15 ; 
            RECT 11.945 6.26 12.235 6.55 ; 
            RECT 14.405 6.86 14.695 7.15 ; 
            RECT 16.865 6.26 17.155 6.55 ; 
            RECT 19.325 6.26 19.615 6.55 ; 
            RECT 21.785 6.86 22.075 7.15 ; 
            RECT 24.245 6.26 24.535 6.55 ; 
            RECT 26.705 6.86 26.995 7.15 ; 
            RECT 29.165 6.26 29.455 6.55 ; 
            RECT 31.625 6.86 31.915 7.15 ; 
            RECT 4.565 8.84 4.855 9.13 ; 
            RECT 7.025 9.44 7.315 9.73 ; 
            RECT 9.485 8.84 9.775 9.13 ; 
            RECT 11.945 9.44 12.235 9.73 ; 
            RECT 14.405 8.84 14.695 9.13 ; 
            RECT 16.865 9.44 17.155 9.73 ; 
            RECT 19.325 9.44 19.615 9.73 ; 
            RECT 21.785 8.84 22.075 9.13 ; 
            RECT 24.245 9.44 24.535 9.73 ; 
            RECT 26.705 8.84 26.995 9.13 ; 
            RECT 29.165 9.44 29.455 9.73 ; 
            RECT 31.625 8.84 31.915 9.13 ; 
            RECT 1.065 6.86 1.355 7.15 ; 
            RECT 1.065 9.44 1.355 9.73 ; 
            RECT 33.045 6.86 33.335 7.15 ; 
            RECT 33.045 9.44 33.335 9.73 ; 
            RECT 1.11 6.905 33.29 7.105 ; 
            RECT 1.11 9.485 33.29 9.685 ; 
            RECT 2.105 6.26 2.395 6.55 ; 
            RECT 2.105 8.84 2.395 9.13 ; 
            RECT 34.085 6.26 34.375 6.55 ; 
            RECT 34.085 8.84 34.375 9.13 ; 
            RECT 2.15 6.305 34.33 6.505 ; 
            RECT 2.15 8.885 34.33 9.085 ; 
            RECT 6.505 14.02 6.795 14.31 ; 
            RECT 13.885 14.02 14.175 14.31 ; 
            RECT 21.265 14.02 21.555 14.31 ; 
            RECT 28.645 14.02 28.935 14.31 ; 
            RECT 6.55 14.065 28.89 14.265 ; 
            RECT 4.045 13.42 4.335 13.71 ; 
            RECT 16.345 13.42 16.635 13.71 ; 
            RECT 18.805 13.42 19.095 13.71 ; 
            RECT 31.105 13.42 31.395 13.71 ; 
            RECT 4.09 13.465 31.35 13.665 ; 
            RECT 8.965 15.22 9.255 15.51 ; 
            RECT 11.425 15.22 11.715 15.51 ; 
            RECT 23.725 15.22 24.015 15.51 ; 
            RECT 26.185 15.22 26.475 15.51 ; 
            RECT 9.01 15.265 26.43 15.465 ; 
            RECT 10.005 14.62 10.295 14.91 ; 
            RECT 12.465 14.62 12.755 14.91 ; 
            RECT 24.765 14.62 25.055 14.91 ; 
            RECT 27.225 14.62 27.515 14.91 ; 
            RECT 10.05 14.665 27.47 14.865 ; 
            RECT 5.085 16.42 5.375 16.71 ; 
            RECT 17.385 16.42 17.675 16.71 ; 
            RECT 19.845 16.42 20.135 16.71 ; 
            RECT 32.145 16.42 32.435 16.71 ; 
            RECT 5.13 16.465 32.39 16.665 ; 
            RECT 7.545 15.82 7.835 16.11 ; 
            RECT 14.925 15.82 15.215 16.11 ; 
            RECT 22.305 15.82 22.595 16.11 ; 
            RECT 29.685 15.82 29.975 16.11 ; 
            RECT 7.59 15.865 29.93 16.065 ; 
            RECT 3.525 1.2 3.815 1.49 ; 
            RECT 13.365 1.2 13.655 1.49 ; 
            RECT 18.285 1.2 18.575 1.49 ; 
            RECT 28.125 1.2 28.415 1.49 ; 
            RECT 3.57 1.245 28.37 1.445 ; 
            RECT 8.445 0.6 8.735 0.89 ; 
            RECT 23.205 0.6 23.495 0.89 ; 
            RECT 8.49 0.645 23.45 0.845 ; 
            RECT 5.985 0 6.275 0.29 ; 
            RECT 15.825 0 16.115 0.29 ; 
            RECT 20.745 0 21.035 0.29 ; 
            RECT 30.585 0 30.875 0.29 ; 
            RECT 6.03 0.045 30.83 0.245 ; 
    END 
END ddpair_1x2 
END LIBRARY 

