# ddpair_3x1: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO ddpair_3x1 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 21.4 BY 27.63 ;
    PIN G1P 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.52 5.545 5.58 5.805 ; 
                RECT 15.82 8.125 17.88 8.385 ; 
                RECT 15.82 10.705 17.88 10.965 ; 
                RECT 3.52 13.285 5.58 13.545 ; 
                RECT 3.52 15.865 5.58 16.125 ; 
                RECT 15.82 18.445 17.88 18.705 ; 
        END 
    END G1P 
    PIN G1N 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 5.98 5.545 8.04 5.805 ; 
                RECT 13.36 8.125 15.42 8.385 ; 
                RECT 13.36 10.705 15.42 10.965 ; 
                RECT 5.98 13.285 8.04 13.545 ; 
                RECT 5.98 15.865 8.04 16.125 ; 
                RECT 13.36 18.445 15.42 18.705 ; 
        END 
    END G1N 
    PIN G2P 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.44 5.545 10.5 5.805 ; 
                RECT 10.9 8.125 12.96 8.385 ; 
                RECT 10.9 10.705 12.96 10.965 ; 
                RECT 8.44 13.285 10.5 13.545 ; 
                RECT 8.44 15.865 10.5 16.125 ; 
                RECT 10.9 18.445 12.96 18.705 ; 
        END 
    END G2P 
    PIN G2N 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 10.9 5.545 12.96 5.805 ; 
                RECT 8.44 8.125 10.5 8.385 ; 
                RECT 8.44 10.705 10.5 10.965 ; 
                RECT 10.9 13.285 12.96 13.545 ; 
                RECT 10.9 15.865 12.96 16.125 ; 
                RECT 8.44 18.445 10.5 18.705 ; 
        END 
    END G2N 
    PIN G3P 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 13.36 5.545 15.42 5.805 ; 
                RECT 5.98 8.125 8.04 8.385 ; 
                RECT 5.98 10.705 8.04 10.965 ; 
                RECT 13.36 13.285 15.42 13.545 ; 
                RECT 13.36 15.865 15.42 16.125 ; 
                RECT 5.98 18.445 8.04 18.705 ; 
        END 
    END G3P 
    PIN G3N 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 15.82 5.545 17.88 5.805 ; 
                RECT 3.52 8.125 5.58 8.385 ; 
                RECT 3.52 10.705 5.58 10.965 ; 
                RECT 15.82 13.285 17.88 13.545 ; 
                RECT 15.82 15.865 17.88 16.125 ; 
                RECT 3.52 18.445 5.58 18.705 ; 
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
                RECT 5.98 10.185 8.04 10.385 ; 
                RECT 10.9 10.185 12.96 10.385 ; 
                RECT 15.82 10.185 17.88 10.385 ; 
                RECT 5.98 12.765 8.04 12.965 ; 
                RECT 10.9 12.765 12.96 12.965 ; 
                RECT 15.82 12.765 17.88 12.965 ; 
                RECT 3.52 15.345 5.58 15.545 ; 
                RECT 8.44 15.345 10.5 15.545 ; 
                RECT 13.36 15.345 15.42 15.545 ; 
                RECT 3.52 17.925 5.58 18.125 ; 
                RECT 8.44 17.925 10.5 18.125 ; 
                RECT 13.36 17.925 15.42 18.125 ; 
                RECT 5.98 20.505 8.04 20.705 ; 
                RECT 10.9 20.505 12.96 20.705 ; 
                RECT 15.82 20.505 17.88 20.705 ; 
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
                RECT 3.52 10.185 5.58 10.385 ; 
                RECT 8.44 10.185 10.5 10.385 ; 
                RECT 13.36 10.185 15.42 10.385 ; 
                RECT 3.52 12.765 5.58 12.965 ; 
                RECT 8.44 12.765 10.5 12.965 ; 
                RECT 13.36 12.765 15.42 12.965 ; 
                RECT 5.98 15.345 8.04 15.545 ; 
                RECT 10.9 15.345 12.96 15.545 ; 
                RECT 15.82 15.345 17.88 15.545 ; 
                RECT 5.98 17.925 8.04 18.125 ; 
                RECT 10.9 17.925 12.96 18.125 ; 
                RECT 15.82 17.925 17.88 18.125 ; 
                RECT 3.52 20.505 5.58 20.705 ; 
                RECT 8.44 20.505 10.5 20.705 ; 
                RECT 13.36 20.505 15.42 20.705 ; 
        END 
    END DN 
    PIN S1 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 3.52 6.005 5.58 6.205 ; 
                RECT 5.98 6.005 8.04 6.205 ; 
                RECT 13.36 8.585 15.42 8.785 ; 
                RECT 15.82 8.585 17.88 8.785 ; 
                RECT 13.36 11.165 15.42 11.365 ; 
                RECT 15.82 11.165 17.88 11.365 ; 
                RECT 3.52 13.745 5.58 13.945 ; 
                RECT 5.98 13.745 8.04 13.945 ; 
                RECT 3.52 16.325 5.58 16.525 ; 
                RECT 5.98 16.325 8.04 16.525 ; 
                RECT 13.36 18.905 15.42 19.105 ; 
                RECT 15.82 18.905 17.88 19.105 ; 
        END 
    END S1 
    PIN S2 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 8.44 6.005 10.5 6.205 ; 
                RECT 10.9 6.005 12.96 6.205 ; 
                RECT 8.44 8.585 10.5 8.785 ; 
                RECT 10.9 8.585 12.96 8.785 ; 
                RECT 8.44 11.165 10.5 11.365 ; 
                RECT 10.9 11.165 12.96 11.365 ; 
                RECT 8.44 13.745 10.5 13.945 ; 
                RECT 10.9 13.745 12.96 13.945 ; 
                RECT 8.44 16.325 10.5 16.525 ; 
                RECT 10.9 16.325 12.96 16.525 ; 
                RECT 8.44 18.905 10.5 19.105 ; 
                RECT 10.9 18.905 12.96 19.105 ; 
        END 
    END S2 
    PIN S3 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 13.36 6.005 15.42 6.205 ; 
                RECT 15.82 6.005 17.88 6.205 ; 
                RECT 3.52 8.585 5.58 8.785 ; 
                RECT 5.98 8.585 8.04 8.785 ; 
                RECT 3.52 11.165 5.58 11.365 ; 
                RECT 5.98 11.165 8.04 11.365 ; 
                RECT 13.36 13.745 15.42 13.945 ; 
                RECT 15.82 13.745 17.88 13.945 ; 
                RECT 13.36 16.325 15.42 16.525 ; 
                RECT 15.82 16.325 17.88 16.525 ; 
                RECT 3.52 18.905 5.58 19.105 ; 
                RECT 5.98 18.905 8.04 19.105 ; 
        END 
    END S3 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.4 2.365 21 2.625 ; 
                RECT 0.4 21.025 21 21.285 ; 
                RECT 0.4 2.345 0.66 23.885 ; 
                RECT 20.74 2.345 21 23.885 ; 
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
            RECT 20.34 5.025 21 5.225 ; 
            RECT 20.34 3.425 21 3.625 ; 
            RECT 20.34 2.965 21 3.225 ; 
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
            RECT 18.28 7.605 20.34 7.805 ; 
            RECT 18.28 6.005 20.34 6.205 ; 
            RECT 18.28 5.545 20.34 5.805 ; 
            RECT 20.34 7.605 21 7.805 ; 
            RECT 20.34 6.005 21 6.205 ; 
            RECT 20.34 5.545 21 5.805 ; 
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
            RECT 18.28 10.185 20.34 10.385 ; 
            RECT 18.28 8.585 20.34 8.785 ; 
            RECT 18.28 8.125 20.34 8.385 ; 
            RECT 20.34 10.185 21 10.385 ; 
            RECT 20.34 8.585 21 8.785 ; 
            RECT 20.34 8.125 21 8.385 ; 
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
            RECT 6.05 11.365 6.21 12.535 ; 
            RECT 6.93 11.595 7.09 12.765 ; 
            RECT 7.81 11.365 7.97 12.535 ; 
            RECT 8.51 11.365 8.67 12.535 ; 
            RECT 9.39 11.595 9.55 12.765 ; 
            RECT 10.27 11.365 10.43 12.535 ; 
            RECT 10.97 11.365 11.13 12.535 ; 
            RECT 11.85 11.595 12.01 12.765 ; 
            RECT 12.73 11.365 12.89 12.535 ; 
            RECT 13.43 11.365 13.59 12.535 ; 
            RECT 14.31 11.595 14.47 12.765 ; 
            RECT 15.19 11.365 15.35 12.535 ; 
            RECT 15.89 11.365 16.05 12.535 ; 
            RECT 16.77 11.595 16.93 12.765 ; 
            RECT 17.65 11.365 17.81 12.535 ; 
            RECT 18.35 11.365 18.51 12.535 ; 
            RECT 19.23 11.595 19.39 12.765 ; 
            RECT 20.11 11.365 20.27 12.535 ; 
            RECT 18.28 12.765 20.34 12.965 ; 
            RECT 18.28 11.165 20.34 11.365 ; 
            RECT 18.28 10.705 20.34 10.965 ; 
            RECT 20.34 12.765 21 12.965 ; 
            RECT 20.34 11.165 21 11.365 ; 
            RECT 20.34 10.705 21 10.965 ; 
            RECT 1.13 13.945 1.29 15.115 ; 
            RECT 2.01 14.175 2.17 15.345 ; 
            RECT 2.89 13.945 3.05 15.115 ; 
            RECT 1.06 15.345 3.12 15.545 ; 
            RECT 1.06 13.745 3.12 13.945 ; 
            RECT 1.06 13.285 3.12 13.545 ; 
            RECT 0.4 15.345 1.06 15.545 ; 
            RECT 0.4 13.745 1.06 13.945 ; 
            RECT 0.4 13.285 1.06 13.545 ; 
            RECT 3.59 13.945 3.75 15.115 ; 
            RECT 4.47 14.175 4.63 15.345 ; 
            RECT 5.35 13.945 5.51 15.115 ; 
            RECT 6.05 13.945 6.21 15.115 ; 
            RECT 6.93 14.175 7.09 15.345 ; 
            RECT 7.81 13.945 7.97 15.115 ; 
            RECT 8.51 13.945 8.67 15.115 ; 
            RECT 9.39 14.175 9.55 15.345 ; 
            RECT 10.27 13.945 10.43 15.115 ; 
            RECT 10.97 13.945 11.13 15.115 ; 
            RECT 11.85 14.175 12.01 15.345 ; 
            RECT 12.73 13.945 12.89 15.115 ; 
            RECT 13.43 13.945 13.59 15.115 ; 
            RECT 14.31 14.175 14.47 15.345 ; 
            RECT 15.19 13.945 15.35 15.115 ; 
            RECT 15.89 13.945 16.05 15.115 ; 
            RECT 16.77 14.175 16.93 15.345 ; 
            RECT 17.65 13.945 17.81 15.115 ; 
            RECT 18.35 13.945 18.51 15.115 ; 
            RECT 19.23 14.175 19.39 15.345 ; 
            RECT 20.11 13.945 20.27 15.115 ; 
            RECT 18.28 15.345 20.34 15.545 ; 
            RECT 18.28 13.745 20.34 13.945 ; 
            RECT 18.28 13.285 20.34 13.545 ; 
            RECT 20.34 15.345 21 15.545 ; 
            RECT 20.34 13.745 21 13.945 ; 
            RECT 20.34 13.285 21 13.545 ; 
            RECT 1.13 16.525 1.29 17.695 ; 
            RECT 2.01 16.755 2.17 17.925 ; 
            RECT 2.89 16.525 3.05 17.695 ; 
            RECT 1.06 17.925 3.12 18.125 ; 
            RECT 1.06 16.325 3.12 16.525 ; 
            RECT 1.06 15.865 3.12 16.125 ; 
            RECT 0.4 17.925 1.06 18.125 ; 
            RECT 0.4 16.325 1.06 16.525 ; 
            RECT 0.4 15.865 1.06 16.125 ; 
            RECT 3.59 16.525 3.75 17.695 ; 
            RECT 4.47 16.755 4.63 17.925 ; 
            RECT 5.35 16.525 5.51 17.695 ; 
            RECT 6.05 16.525 6.21 17.695 ; 
            RECT 6.93 16.755 7.09 17.925 ; 
            RECT 7.81 16.525 7.97 17.695 ; 
            RECT 8.51 16.525 8.67 17.695 ; 
            RECT 9.39 16.755 9.55 17.925 ; 
            RECT 10.27 16.525 10.43 17.695 ; 
            RECT 10.97 16.525 11.13 17.695 ; 
            RECT 11.85 16.755 12.01 17.925 ; 
            RECT 12.73 16.525 12.89 17.695 ; 
            RECT 13.43 16.525 13.59 17.695 ; 
            RECT 14.31 16.755 14.47 17.925 ; 
            RECT 15.19 16.525 15.35 17.695 ; 
            RECT 15.89 16.525 16.05 17.695 ; 
            RECT 16.77 16.755 16.93 17.925 ; 
            RECT 17.65 16.525 17.81 17.695 ; 
            RECT 18.35 16.525 18.51 17.695 ; 
            RECT 19.23 16.755 19.39 17.925 ; 
            RECT 20.11 16.525 20.27 17.695 ; 
            RECT 18.28 17.925 20.34 18.125 ; 
            RECT 18.28 16.325 20.34 16.525 ; 
            RECT 18.28 15.865 20.34 16.125 ; 
            RECT 20.34 17.925 21 18.125 ; 
            RECT 20.34 16.325 21 16.525 ; 
            RECT 20.34 15.865 21 16.125 ; 
            RECT 1.13 19.105 1.29 20.275 ; 
            RECT 2.01 19.335 2.17 20.505 ; 
            RECT 2.89 19.105 3.05 20.275 ; 
            RECT 1.06 20.505 3.12 20.705 ; 
            RECT 1.06 18.905 3.12 19.105 ; 
            RECT 1.06 18.445 3.12 18.705 ; 
            RECT 0.4 20.505 1.06 20.705 ; 
            RECT 0.4 18.905 1.06 19.105 ; 
            RECT 0.4 18.445 1.06 18.705 ; 
            RECT 3.59 19.105 3.75 20.275 ; 
            RECT 4.47 19.335 4.63 20.505 ; 
            RECT 5.35 19.105 5.51 20.275 ; 
            RECT 6.05 19.105 6.21 20.275 ; 
            RECT 6.93 19.335 7.09 20.505 ; 
            RECT 7.81 19.105 7.97 20.275 ; 
            RECT 8.51 19.105 8.67 20.275 ; 
            RECT 9.39 19.335 9.55 20.505 ; 
            RECT 10.27 19.105 10.43 20.275 ; 
            RECT 10.97 19.105 11.13 20.275 ; 
            RECT 11.85 19.335 12.01 20.505 ; 
            RECT 12.73 19.105 12.89 20.275 ; 
            RECT 13.43 19.105 13.59 20.275 ; 
            RECT 14.31 19.335 14.47 20.505 ; 
            RECT 15.19 19.105 15.35 20.275 ; 
            RECT 15.89 19.105 16.05 20.275 ; 
            RECT 16.77 19.335 16.93 20.505 ; 
            RECT 17.65 19.105 17.81 20.275 ; 
            RECT 18.35 19.105 18.51 20.275 ; 
            RECT 19.23 19.335 19.39 20.505 ; 
            RECT 20.11 19.105 20.27 20.275 ; 
            RECT 18.28 20.505 20.34 20.705 ; 
            RECT 18.28 18.905 20.34 19.105 ; 
            RECT 18.28 18.445 20.34 18.705 ; 
            RECT 20.34 20.505 21 20.705 ; 
            RECT 20.34 18.905 21 19.105 ; 
            RECT 20.34 18.445 21 18.705 ; 
            RECT 1.13 22.285 1.29 23.455 ; 
            RECT 2.01 22.515 2.17 23.685 ; 
            RECT 2.89 22.285 3.05 23.455 ; 
            RECT 1.06 23.685 3.12 23.885 ; 
            RECT 1.06 22.085 3.12 22.285 ; 
            RECT 1.06 21.625 3.12 21.885 ; 
            RECT 0.4 23.685 1.06 23.885 ; 
            RECT 0.4 22.085 1.06 22.285 ; 
            RECT 0.4 21.625 1.06 21.885 ; 
            RECT 3.59 22.285 3.75 23.455 ; 
            RECT 4.47 22.515 4.63 23.685 ; 
            RECT 5.35 22.285 5.51 23.455 ; 
            RECT 3.52 23.685 5.58 23.885 ; 
            RECT 3.52 22.085 5.58 22.285 ; 
            RECT 3.52 21.625 5.58 21.885 ; 
            RECT 5.58 23.685 5.98 23.885 ; 
            RECT 5.58 22.085 5.98 22.285 ; 
            RECT 5.58 21.625 5.98 21.885 ; 
            RECT 6.05 22.285 6.21 23.455 ; 
            RECT 6.93 22.515 7.09 23.685 ; 
            RECT 7.81 22.285 7.97 23.455 ; 
            RECT 5.98 23.685 8.04 23.885 ; 
            RECT 5.98 22.085 8.04 22.285 ; 
            RECT 5.98 21.625 8.04 21.885 ; 
            RECT 8.04 23.685 8.44 23.885 ; 
            RECT 8.04 22.085 8.44 22.285 ; 
            RECT 8.04 21.625 8.44 21.885 ; 
            RECT 8.51 22.285 8.67 23.455 ; 
            RECT 9.39 22.515 9.55 23.685 ; 
            RECT 10.27 22.285 10.43 23.455 ; 
            RECT 8.44 23.685 10.5 23.885 ; 
            RECT 8.44 22.085 10.5 22.285 ; 
            RECT 8.44 21.625 10.5 21.885 ; 
            RECT 10.5 23.685 10.9 23.885 ; 
            RECT 10.5 22.085 10.9 22.285 ; 
            RECT 10.5 21.625 10.9 21.885 ; 
            RECT 10.97 22.285 11.13 23.455 ; 
            RECT 11.85 22.515 12.01 23.685 ; 
            RECT 12.73 22.285 12.89 23.455 ; 
            RECT 10.9 23.685 12.96 23.885 ; 
            RECT 10.9 22.085 12.96 22.285 ; 
            RECT 10.9 21.625 12.96 21.885 ; 
            RECT 12.96 23.685 13.36 23.885 ; 
            RECT 12.96 22.085 13.36 22.285 ; 
            RECT 12.96 21.625 13.36 21.885 ; 
            RECT 13.43 22.285 13.59 23.455 ; 
            RECT 14.31 22.515 14.47 23.685 ; 
            RECT 15.19 22.285 15.35 23.455 ; 
            RECT 13.36 23.685 15.42 23.885 ; 
            RECT 13.36 22.085 15.42 22.285 ; 
            RECT 13.36 21.625 15.42 21.885 ; 
            RECT 15.42 23.685 15.82 23.885 ; 
            RECT 15.42 22.085 15.82 22.285 ; 
            RECT 15.42 21.625 15.82 21.885 ; 
            RECT 15.89 22.285 16.05 23.455 ; 
            RECT 16.77 22.515 16.93 23.685 ; 
            RECT 17.65 22.285 17.81 23.455 ; 
            RECT 15.82 23.685 17.88 23.885 ; 
            RECT 15.82 22.085 17.88 22.285 ; 
            RECT 15.82 21.625 17.88 21.885 ; 
            RECT 17.88 23.685 18.28 23.885 ; 
            RECT 17.88 22.085 18.28 22.285 ; 
            RECT 17.88 21.625 18.28 21.885 ; 
            RECT 18.35 22.285 18.51 23.455 ; 
            RECT 19.23 22.515 19.39 23.685 ; 
            RECT 20.11 22.285 20.27 23.455 ; 
            RECT 18.28 23.685 20.34 23.885 ; 
            RECT 18.28 22.085 20.34 22.285 ; 
            RECT 18.28 21.625 20.34 21.885 ; 
            RECT 20.34 23.685 21 23.885 ; 
            RECT 20.34 22.085 21 22.285 ; 
            RECT 20.34 21.625 21 21.885 ; 
            RECT 5.38 6.005 6.18 6.205 ; 
            RECT 10.3 6.005 11.1 6.205 ; 
            RECT 15.22 6.005 16.02 6.205 ; 
            RECT 5.38 8.585 6.18 8.785 ; 
            RECT 10.3 8.585 11.1 8.785 ; 
            RECT 15.22 8.585 16.02 8.785 ; 
            RECT 5.38 11.165 6.18 11.365 ; 
            RECT 10.3 11.165 11.1 11.365 ; 
            RECT 15.22 11.165 16.02 11.365 ; 
            RECT 5.38 13.745 6.18 13.945 ; 
            RECT 10.3 13.745 11.1 13.945 ; 
            RECT 15.22 13.745 16.02 13.945 ; 
            RECT 5.38 16.325 6.18 16.525 ; 
            RECT 10.3 16.325 11.1 16.525 ; 
            RECT 15.22 16.325 16.02 16.525 ; 
            RECT 5.38 18.905 6.18 19.105 ; 
            RECT 10.3 18.905 11.1 19.105 ; 
            RECT 15.22 18.905 16.02 19.105 ; 
            RECT 4.045 5.53 4.335 5.82 ; 
            RECT 4.045 13.27 4.335 13.56 ; 
            RECT 4.045 15.85 4.335 16.14 ; 
            RECT 5.085 8.11 5.375 8.4 ; 
            RECT 5.085 10.69 5.375 10.98 ; 
            RECT 5.085 18.43 5.375 18.72 ; 
            RECT 6.505 5.53 6.795 5.82 ; 
            RECT 6.505 13.27 6.795 13.56 ; 
            RECT 6.505 15.85 6.795 16.14 ; 
            RECT 7.545 8.11 7.835 8.4 ; 
            RECT 7.545 10.69 7.835 10.98 ; 
            RECT 7.545 18.43 7.835 18.72 ; 
            RECT 8.965 8.11 9.255 8.4 ; 
            RECT 8.965 10.69 9.255 10.98 ; 
            RECT 8.965 18.43 9.255 18.72 ; 
            RECT 10.005 5.53 10.295 5.82 ; 
            RECT 10.005 13.27 10.295 13.56 ; 
            RECT 10.005 15.85 10.295 16.14 ; 
            RECT 11.425 5.53 11.715 5.82 ; 
            RECT 11.425 13.27 11.715 13.56 ; 
            RECT 11.425 15.85 11.715 16.14 ; 
            RECT 12.465 8.11 12.755 8.4 ; 
            RECT 12.465 10.69 12.755 10.98 ; 
            RECT 12.465 18.43 12.755 18.72 ; 
            RECT 13.885 8.11 14.175 8.4 ; 
            RECT 13.885 10.69 14.175 10.98 ; 
            RECT 13.885 18.43 14.175 18.72 ; 
            RECT 14.925 5.53 15.215 5.82 ; 
            RECT 14.925 13.27 15.215 13.56 ; 
            RECT 14.925 15.85 15.215 16.14 ; 
            RECT 16.345 8.11 16.635 8.4 ; 
            RECT 16.345 10.69 16.635 10.98 ; 
            RECT 16.345 18.43 16.635 18.72 ; 
            RECT 17.385 5.53 17.675 5.82 ; 
            RECT 17.385 13.27 17.675 13.56 ; 
            RECT 17.385 15.85 17.675 16.14 ; 
            RECT 3.525 6.76 3.815 7.05 ; 
            RECT 3.525 14.5 3.815 14.79 ; 
            RECT 3.525 17.08 3.815 17.37 ; 
            RECT 5.985 9.34 6.275 9.63 ; 
            RECT 5.985 11.92 6.275 12.21 ; 
            RECT 5.985 19.66 6.275 19.95 ; 
            RECT 8.445 6.76 8.735 7.05 ; 
            RECT 8.445 9.34 8.735 9.63 ; 
            RECT 8.445 11.92 8.735 12.21 ; 
            RECT 8.445 14.5 8.735 14.79 ; 
            RECT 8.445 17.08 8.735 17.37 ; 
            RECT 8.445 19.66 8.735 19.95 ; 
            RECT 13.365 9.34 13.655 9.63 ; 
            RECT 13.365 11.92 13.655 12.21 ; 
            RECT 13.365 19.66 13.655 19.95 ; 
            RECT 15.825 6.76 16.115 7.05 ; 
            RECT 15.825 14.5 16.115 14.79 ; 
            RECT 15.825 17.08 16.115 17.37 ; 
            RECT 4.565 7.56 4.855 7.85 ; 
            RECT 7.025 7.56 7.315 7.85 ; 
            RECT 9.485 7.56 9.775 7.85 ; 
            RECT 11.945 7.56 12.235 7.85 ; 
            RECT 14.405 7.56 14.695 7.85 ; 
            RECT 16.865 7.56 17.155 7.85 ; 
            RECT 4.565 10.14 4.855 10.43 ; 
            RECT 7.025 10.14 7.315 10.43 ; 
            RECT 9.485 10.14 9.775 10.43 ; 
            RECT 11.945 10.14 12.235 10.43 ; 
            RECT 14.405 10.14 14.695 10.43 ; 
            RECT 16.865 10.14 17.155 10.43 ; 
            RECT 4.565 12.72 4.855 13.01 ; 
            RECT 7.025 12.72 7.315 13.01 ; 
            RECT 9.485 12.72 9.775 13.01 ; 
            RECT 11.945 12.72 12.235 13.01 ; 
            RECT 14.405 12.72 14.695 13.01 ; 
            RECT 16.865 12.72 17.155 13.01 ; 
            RECT 4.565 15.3 4.855 15.59 ; 
            RECT 7.025 15.3 7.315 15.59 ; 
            RECT 9.485 15.3 9.775 15.59 ; 
            RECT 11.945 15.3 12.235 15.59 ; 
            RECT 14.405 15.3 14.695 15.59 ; 
            RECT 16.865 15.3 17.155 15.59 ; 
            RECT 4.565 17.88 4.855 18.17 ; 
            RECT 7.025 17.88 7.315 18.17 ; 
            RECT 9.485 17.88 9.775 18.17 ; 
            RECT 11.945 17.88 12.235 18.17 ; 
            RECT 14.405 17.88 14.695 18.17 ; 
            RECT 16.865 17.88 17.155 18.17 ; 
            RECT 4.565 20.46 4.855 20.75 ; 
            RECT 7.025 20.46 7.315 20.75 ; 
            RECT 9.485 20.46 9.775 20.75 ; 
            RECT 11.945 20.46 12.235 20.75 ; 
            RECT 14.405 20.46 14.695 20.75 ; 
            RECT 16.865 20.46 17.155 20.75 ; 
        LAYER Metal2 ;
            RECT 4.045 5.53 4.335 5.82 ; 
            RECT 4.045 13.27 4.335 13.56 ; 
            RECT 4.045 15.85 4.335 16.14 ; 
            RECT 4.09 5.575 4.29 24.585 ; 
            RECT 5.085 8.11 5.375 8.4 ; 
            RECT 5.085 10.69 5.375 10.98 ; 
            RECT 5.085 18.43 5.375 18.72 ; 
            RECT 5.13 8.155 5.33 27.585 ; 
            RECT 6.505 5.53 6.795 5.82 ; 
            RECT 6.505 13.27 6.795 13.56 ; 
            RECT 6.505 15.85 6.795 16.14 ; 
            RECT 6.55 5.575 6.75 25.185 ; 
            RECT 7.545 8.11 7.835 8.4 ; 
            RECT 7.545 10.69 7.835 10.98 ; 
            RECT 7.545 18.43 7.835 18.72 ; 
            RECT 7.59 8.155 7.79 26.985 ; 
            RECT 8.965 8.11 9.255 8.4 ; 
            RECT 8.965 10.69 9.255 10.98 ; 
            RECT 8.965 18.43 9.255 18.72 ; 
            RECT 9.01 8.155 9.21 26.385 ; 
            RECT 10.005 5.53 10.295 5.82 ; 
            RECT 10.005 13.27 10.295 13.56 ; 
            RECT 10.005 15.85 10.295 16.14 ; 
            RECT 10.05 5.575 10.25 25.785 ; 
            RECT 11.425 5.53 11.715 5.82 ; 
            RECT 11.425 13.27 11.715 13.56 ; 
            RECT 11.425 15.85 11.715 16.14 ; 
            RECT 11.47 5.575 11.67 26.385 ; 
            RECT 12.465 8.11 12.755 8.4 ; 
            RECT 12.465 10.69 12.755 10.98 ; 
            RECT 12.465 18.43 12.755 18.72 ; 
            RECT 12.51 8.155 12.71 25.785 ; 
            RECT 13.885 8.11 14.175 8.4 ; 
            RECT 13.885 10.69 14.175 10.98 ; 
            RECT 13.885 18.43 14.175 18.72 ; 
            RECT 13.93 8.155 14.13 25.185 ; 
            RECT 14.925 5.53 15.215 5.82 ; 
            RECT 14.925 13.27 15.215 13.56 ; 
            RECT 14.925 15.85 15.215 16.14 ; 
            RECT 14.97 5.575 15.17 26.985 ; 
            RECT 16.345 8.11 16.635 8.4 ; 
            RECT 16.345 10.69 16.635 10.98 ; 
            RECT 16.345 18.43 16.635 18.72 ; 
            RECT 16.39 8.155 16.59 24.585 ; 
            RECT 17.385 5.53 17.675 5.82 ; 
            RECT 17.385 13.27 17.675 13.56 ; 
            RECT 17.385 15.85 17.675 16.14 ; 
            RECT 17.43 5.575 17.63 27.585 ; 
            RECT 3.525 6.76 3.815 7.05 ; 
            RECT 3.525 14.5 3.815 14.79 ; 
            RECT 3.525 17.08 3.815 17.37 ; 
            RECT 3.57 1.245 3.77 17.325 ; 
            RECT 5.985 9.34 6.275 9.63 ; 
            RECT 5.985 11.92 6.275 12.21 ; 
            RECT 5.985 19.66 6.275 19.95 ; 
            RECT 6.03 0.045 6.23 19.905 ; 
            RECT 8.445 6.76 8.735 7.05 ; 
            RECT 8.445 9.34 8.735 9.63 ; 
            RECT 8.445 11.92 8.735 12.21 ; 
            RECT 8.445 14.5 8.735 14.79 ; 
            RECT 8.445 17.08 8.735 17.37 ; 
            RECT 8.445 19.66 8.735 19.95 ; 
            RECT 8.49 0.645 8.69 19.905 ; 
            RECT 13.365 9.34 13.655 9.63 ; 
            RECT 13.365 11.92 13.655 12.21 ; 
            RECT 13.365 19.66 13.655 19.95 ; 
            RECT 13.41 1.245 13.61 19.905 ; 
            RECT 15.825 6.76 16.115 7.05 ; 
            RECT 15.825 14.5 16.115 14.79 ; 
            RECT 15.825 17.08 16.115 17.37 ; 
            RECT 15.87 0.045 16.07 17.325 ; 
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
            RECT 4.565 12.72 4.855 13.01 ; 
            RECT 4.61 11.465 4.81 12.965 ; 
            RECT 4.565 11.42 4.855 11.71 ; 
            RECT 7.025 12.72 7.315 13.01 ; 
            RECT 7.07 12.065 7.27 12.965 ; 
            RECT 7.025 12.02 7.315 12.31 ; 
            RECT 9.485 12.72 9.775 13.01 ; 
            RECT 9.53 11.465 9.73 12.965 ; 
            RECT 9.485 11.42 9.775 11.71 ; 
            RECT 11.945 12.72 12.235 13.01 ; 
            RECT 11.99 12.065 12.19 12.965 ; 
            RECT 11.945 12.02 12.235 12.31 ; 
            RECT 14.405 12.72 14.695 13.01 ; 
            RECT 14.45 11.465 14.65 12.965 ; 
            RECT 14.405 11.42 14.695 11.71 ; 
            RECT 16.865 12.72 17.155 13.01 ; 
            RECT 16.91 12.065 17.11 12.965 ; 
            RECT 16.865 12.02 17.155 12.31 ; 
            RECT 4.565 15.3 4.855 15.59 ; 
            RECT 4.61 14.645 4.81 15.545 ; 
            RECT 4.565 14.6 4.855 14.89 ; 
            RECT 7.025 15.3 7.315 15.59 ; 
            RECT 7.07 14.045 7.27 15.545 ; 
            RECT 7.025 14 7.315 14.29 ; 
            RECT 9.485 15.3 9.775 15.59 ; 
            RECT 9.53 14.645 9.73 15.545 ; 
            RECT 9.485 14.6 9.775 14.89 ; 
            RECT 11.945 15.3 12.235 15.59 ; 
            RECT 11.99 14.045 12.19 15.545 ; 
            RECT 11.945 14 12.235 14.29 ; 
            RECT 14.405 15.3 14.695 15.59 ; 
            RECT 14.45 14.645 14.65 15.545 ; 
            RECT 14.405 14.6 14.695 14.89 ; 
            RECT 16.865 15.3 17.155 15.59 ; 
            RECT 16.91 14.045 17.11 15.545 ; 
            RECT 16.865 14 17.155 14.29 ; 
            RECT 4.565 17.88 4.855 18.17 ; 
            RECT 4.61 17.225 4.81 18.125 ; 
            RECT 4.565 17.18 4.855 17.47 ; 
            RECT 7.025 17.88 7.315 18.17 ; 
            RECT 7.07 16.625 7.27 18.125 ; 
            RECT 7.025 16.58 7.315 16.87 ; 
            RECT 9.485 17.88 9.775 18.17 ; 
            RECT 9.53 17.225 9.73 18.125 ; 
            RECT 9.485 17.18 9.775 17.47 ; 
            RECT 11.945 17.88 12.235 18.17 ; 
            RECT 11.99 16.625 12.19 18.125 ; 
            RECT 11.945 16.58 12.235 16.87 ; 
            RECT 14.405 17.88 14.695 18.17 ; 
            RECT 14.45 17.225 14.65 18.125 ; 
            RECT 14.405 17.18 14.695 17.47 ; 
            RECT 16.865 17.88 17.155 18.17 ; 
            RECT 16.91 16.625 17.11 18.125 ; 
            RECT 16.865 16.58 17.155 16.87 ; 
            RECT 4.565 20.46 4.855 20.75 ; 
            RECT 4.61 19.205 4.81 20.705 ; 
            RECT 4.565 19.16 4.855 19.45 ; 
            RECT 7.025 20.46 7.315 20.75 ; 
            RECT 7.07 19.805 7.27 20.705 ; 
            RECT 7.025 19.76 7.315 20.05 ; 
            RECT 9.485 20.46 9.775 20.75 ; 
            RECT 9.53 19.205 9.73 20.705 ; 
            RECT 9.485 19.16 9.775 19.45 ; 
            RECT 11.945 20.46 12.235 20.75 ; 
            RECT 11.99 19.805 12.19 20.705 ; 
            RECT 11.945 19.76 12.235 20.05 ; 
            RECT 14.405 20.46 14.695 20.75 ; 
            RECT 14.45 19.205 14.65 20.705 ; 
            RECT 14.405 19.16 14.695 19.45 ; 
            RECT 16.865 20.46 17.155 20.75 ; 
            RECT 16.91 19.805 17.11 20.705 ; 
            RECT 16.865 19.76 17.155 20.05 ; 
            RECT 1.065 6.86 1.355 7.15 ; 
            RECT 1.065 9.44 1.355 9.73 ; 
            RECT 1.065 12.02 1.355 12.31 ; 
            RECT 1.065 14.6 1.355 14.89 ; 
            RECT 1.065 17.18 1.355 17.47 ; 
            RECT 1.065 19.76 1.355 20.05 ; 
            RECT 1.11 6.905 1.31 20.005 ; 
            RECT 18.285 6.86 18.575 7.15 ; 
            RECT 18.285 9.44 18.575 9.73 ; 
            RECT 18.285 12.02 18.575 12.31 ; 
            RECT 18.285 14.6 18.575 14.89 ; 
            RECT 18.285 17.18 18.575 17.47 ; 
            RECT 18.285 19.76 18.575 20.05 ; 
            RECT 18.33 6.905 18.53 20.005 ; 
            RECT 2.105 6.26 2.395 6.55 ; 
            RECT 2.105 8.84 2.395 9.13 ; 
            RECT 2.105 11.42 2.395 11.71 ; 
            RECT 2.105 14 2.395 14.29 ; 
            RECT 2.105 16.58 2.395 16.87 ; 
            RECT 2.105 19.16 2.395 19.45 ; 
            RECT 2.15 6.305 2.35 19.405 ; 
            RECT 19.325 6.26 19.615 6.55 ; 
            RECT 19.325 8.84 19.615 9.13 ; 
            RECT 19.325 11.42 19.615 11.71 ; 
            RECT 19.325 14 19.615 14.29 ; 
            RECT 19.325 16.58 19.615 16.87 ; 
            RECT 19.325 19.16 19.615 19.45 ; 
            RECT 19.37 6.305 19.57 19.405 ; 
            RECT 6.505 24.94 6.795 25.23 ; 
            RECT 13.885 24.94 14.175 25.23 ; 
            RECT 4.045 24.34 4.335 24.63 ; 
            RECT 16.345 24.34 16.635 24.63 ; 
            RECT 8.965 26.14 9.255 26.43 ; 
            RECT 11.425 26.14 11.715 26.43 ; 
            RECT 10.005 25.54 10.295 25.83 ; 
            RECT 12.465 25.54 12.755 25.83 ; 
            RECT 5.085 27.34 5.375 27.63 ; 
            RECT 17.385 27.34 17.675 27.63 ; 
            RECT 7.545 26.74 7.835 27.03 ; 
            RECT 14.925 26.74 15.215 27.03 ; 
            RECT 3.525 1.2 3.815 1.49 ; 
            RECT 13.365 1.2 13.655 1.49 ; 
            RECT 5.985 0 6.275 0.29 ; 
            RECT 15.825 0 16.115 0.29 ; 
        LAYER Metal3 ;
            RECT 4.565 6.86 4.855 7.15 ; 
            RECT 7.025 6.26 7.315 6.55 ; 
            RECT 9.485 6.86 9.775 7.15 ; 
            RECT 11.945 6.26 12.235 6.55 ; 
            RECT 14.405 6.86 14.695 7.15 ; 
            RECT 16.865 6.26 17.155 6.55 ; 
            RECT 4.565 8.84 4.855 9.13 ; 
            RECT 7.025 9.44 7.315 9.73 ; 
            RECT 9.485 8.84 9.775 9.13 ; 
            RECT 11.945 9.44 12.235 9.73 ; 
            RECT 14.405 8.84 14.695 9.13 ; 
            RECT 16.865 9.44 17.155 9.73 ; 
            RECT 4.565 11.42 4.855 11.71 ; 
            RECT 7.025 12.02 7.315 12.31 ; 
            RECT 9.485 11.42 9.775 11.71 ; 
            RECT 11.945 12.02 12.235 12.31 ; 
            RECT 14.405 11.42 14.695 11.71 ; 
            RECT 16.865 12.02 17.155 12.31 ; 
            RECT 4.565 14.6 4.855 14.89 ; 
            RECT 7.025 14 7.315 14.29 ; 
            RECT 9.485 14.6 9.775 14.89 ; 
            RECT 11.945 14 12.235 14.29 ; 
            RECT 14.405 14.6 14.695 14.89 ; 
            RECT 16.865 14 17.155 14.29 ; 
            RECT 4.565 17.18 4.855 17.47 ; 
            RECT 7.025 16.58 7.315 16.87 ; 
            RECT 9.485 17.18 9.775 17.47 ; 
            RECT 11.945 16.58 12.235 16.87 ; 
            RECT 14.405 17.18 14.695 17.47 ; 
            RECT 16.865 16.58 17.155 16.87 ; 
            RECT 4.565 19.16 4.855 19.45 ; 
            RECT 7.025 19.76 7.315 20.05 ; 
            RECT 9.485 19.16 9.775 19.45 ; 
            RECT 11.945 19.76 12.235 20.05 ; 
            RECT 14.405 19.16 14.695 19.45 ; 
            RECT 16.865 19.76 17.155 20.05 ; 
            RECT 1.065 6.86 1.355 7.15 ; 
            RECT 1.065 9.44 1.355 9.73 ; 
            RECT 1.065 12.02 1.355 12.31 ; 
            RECT 1.065 14.6 1.355 14.89 ; 
            RECT 1.065 17.18 1.355 17.47 ; 
            RECT 1.065 19.76 1.355 20.05 ; 
            RECT 18.285 6.86 18.575 7.15 ; 
            RECT 18.285 9.44 18.575 9.73 ; 
            RECT 18.285 12.02 18.575 12.31 ; 
            RECT 18.285 14.6 18.575 14.89 ; 
            RECT 18.285 17.18 18.575 17.47 ; 
            RECT 18.285 19.76 18.575 20.05 ; 
            RECT 1.11 6.905 18.53 7.105 ; 
            RECT 1.11 9.485 18.53 9.685 ; 
            RECT 1.11 12.065 18.53 12.265 ; 
            RECT 1.11 14.645 18.53 14.845 ; 
            RECT 1.11 17.225 18.53 17.425 ; 
            RECT 1.11 19.805 18.53 20.005 ; 
            RECT 2.105 6.26 2.395 6.55 ; 
            RECT 2.105 8.84 2.395 9.13 ; 
            RECT 2.105 11.42 2.395 11.71 ; 
            RECT 2.105 14 2.395 14.29 ; 
            RECT 2.105 16.58 2.395 16.87 ; 
            RECT 2.105 19.16 2.395 19.45 ; 
            RECT 19.325 6.26 19.615 6.55 ; 
            RECT 19.325 8.84 19.615 9.13 ; 
            RECT 19.325 11.42 19.615 11.71 ; 
            RECT 19.325 14 19.615 14.29 ; 
            RECT 19.325 16.58 19.615 16.87 ; 
            RECT 19.325 19.16 19.615 19.45 ; 
            RECT 2.15 6.305 19.57 6.505 ; 
            RECT 2.15 8.885 19.57 9.085 ; 
            RECT 2.15 11.465 19.57 11.665 ; 
            RECT 2.15 14.045 19.57 14.245 ; 
            RECT 2.15 16.625 19.57 16.825 ; 
            RECT 2.15 19.205 19.57 19.405 ; 
            RECT 6.505 24.94 6.795 25.23 ; 
            RECT 13.885 24.94 14.175 25.23 ; 
            RECT 6.55 24.985 14.13 25.185 ; 
            RECT 4.045 24.34 4.335 24.63 ; 
            RECT 16.345 24.34 16.635 24.63 ; 
            RECT 4.09 24.385 16.59 24.585 ; 
            RECT 8.965 26.14 9.255 26.43 ; 
            RECT 11.425 26.14 11.715 26.43 ; 
            RECT 9.01 26.185 11.67 26.385 ; 
            RECT 10.005 25.54 10.295 25.83 ; 
            RECT 12.465 25.54 12.755 25.83 ; 
            RECT 10.05 25.585 12.71 25.785 ; 
            RECT 5.085 27.34 5.375 27.63 ; 
            RECT 17.385 27.34 17.675 27.63 ; 
            RECT 5.13 27.385 17.63 27.585 ; 
            RECT 7.545 26.74 7.835 27.03 ; 
            RECT 14.925 26.74 15.215 27.03 ; 
            RECT 7.59 26.785 15.17 26.985 ; 
            RECT 3.525 1.2 3.815 1.49 ; 
            RECT 13.365 1.2 13.655 1.49 ; 
            RECT 3.57 1.245 13.61 1.445 ; 
            RECT 5.985 0 6.275 0.29 ; 
            RECT 15.825 0 16.115 0.29 ; 
            RECT 6.03 0.045 16.07 0.245 ; 
    END 
END ddpair_3x1 
END LIBRARY 

