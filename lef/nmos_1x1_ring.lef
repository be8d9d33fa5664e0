# nmos_1x1_ring: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO nmos_1x1_ring 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 11 BY 5.55 ;
    PIN D_0_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.47 4.03 6.53 4.23 ; 
        END 
    END D_0_0 
    PIN G_0_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.47 1.97 6.53 2.23 ; 
        END 
    END G_0_0 
    PIN S_0_0 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 4.47 2.43 6.53 2.63 ; 
        END 
    END S_0_0 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.35 1.37 9.65 1.63 ; 
                RECT 1.35 1.35 1.61 4.23 ; 
                RECT 9.39 1.35 9.65 4.23 ; 
                RECT 0.42 0.42 10.58 0.68 ; 
                RECT 10.32 0.42 10.58 5.13 ; 
                RECT 0.42 4.87 10.58 5.13 ; 
                RECT 0.42 0.42 0.68 5.13 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 2.08 2.63 2.24 3.8 ; 
            RECT 2.96 2.86 3.12 4.03 ; 
            RECT 3.84 2.63 4 3.8 ; 
            RECT 2.01 4.03 4.07 4.23 ; 
            RECT 2.01 2.43 4.07 2.63 ; 
            RECT 2.01 1.97 4.07 2.23 ; 
            RECT 1.35 4.03 2.01 4.23 ; 
            RECT 1.35 2.43 2.01 2.63 ; 
            RECT 1.35 1.97 2.01 2.23 ; 
            RECT 4.54 2.63 4.7 3.8 ; 
            RECT 5.42 2.86 5.58 4.03 ; 
            RECT 6.3 2.63 6.46 3.8 ; 
            RECT 7 2.63 7.16 3.8 ; 
            RECT 7.88 2.86 8.04 4.03 ; 
            RECT 8.76 2.63 8.92 3.8 ; 
            RECT 6.93 4.03 8.99 4.23 ; 
            RECT 6.93 2.43 8.99 2.63 ; 
            RECT 6.93 1.97 8.99 2.23 ; 
            RECT 8.99 4.03 9.65 4.23 ; 
            RECT 8.99 2.43 9.65 2.63 ; 
            RECT 8.99 1.97 9.65 2.23 ; 
            RECT 0.42 1.37 1.61 1.63 ; 
            RECT 9.39 1.37 10.58 1.63 ; 
            RECT 1.35 0.42 1.61 1.35 ; 
            RECT 1.35 4.23 1.61 5.13 ; 
            RECT 9.39 0.42 9.65 1.35 ; 
            RECT 9.39 4.23 9.65 5.13 ; 
    END 
END nmos_1x1_ring 
END LIBRARY 

