# pole_core: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO pole_core 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 106.08 BY 87.12 ;
    PIN IN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal5 ;
                RECT 21.64 0 106.08 1.64 ; 
        END 
    END IN 
    PIN ZN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 22.24 85.48 105.48 87.12 ; 
        END 
    END ZN 
    PIN XP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 7.47 8.53 12.53 8.73 ; 
        END 
    END XP 
    PIN XN 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 7.47 2.43 12.53 2.63 ; 
        END 
    END XN 
    PIN VC 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 7.47 1.97 12.53 2.23 ; 
        END 
    END VC 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.35 1.37 18.65 1.63 ; 
                RECT 1.35 1.35 1.61 8.73 ; 
                RECT 18.39 1.35 18.65 8.73 ; 
                RECT 0.42 0.42 19.58 0.68 ; 
                RECT 19.32 0.42 19.58 9.63 ; 
                RECT 0.42 9.37 19.58 9.63 ; 
                RECT 0.42 0.42 0.68 9.63 ; 
        END 
    END VSS 
    OBS 
        LAYER Metal1 ;
            RECT 2.08 2.63 2.24 8.26 ; 
            RECT 4.46 2.9 4.62 8.53 ; 
            RECT 6.84 2.63 7 8.26 ; 
            RECT 2.01 8.53 7.07 8.73 ; 
            RECT 2.01 2.43 7.07 2.63 ; 
            RECT 2.01 1.97 7.07 2.23 ; 
            RECT 1.35 8.53 2.01 8.73 ; 
            RECT 1.35 2.43 2.01 2.63 ; 
            RECT 1.35 1.97 2.01 2.23 ; 
            RECT 7.54 2.63 7.7 8.26 ; 
            RECT 9.92 2.9 10.08 8.53 ; 
            RECT 12.3 2.63 12.46 8.26 ; 
            RECT 13 2.63 13.16 8.26 ; 
            RECT 15.38 2.9 15.54 8.53 ; 
            RECT 17.76 2.63 17.92 8.26 ; 
            RECT 12.93 8.53 17.99 8.73 ; 
            RECT 12.93 2.43 17.99 2.63 ; 
            RECT 12.93 1.97 17.99 2.23 ; 
            RECT 17.99 8.53 18.65 8.73 ; 
            RECT 17.99 2.43 18.65 2.63 ; 
            RECT 17.99 1.97 18.65 2.23 ; 
            RECT 0.42 1.37 1.61 1.63 ; 
            RECT 18.39 1.37 19.58 1.63 ; 
            RECT 1.35 0.42 1.61 1.35 ; 
            RECT 1.35 8.73 1.61 9.63 ; 
            RECT 18.39 0.42 18.65 1.35 ; 
            RECT 18.39 8.73 18.65 9.63 ; 
        LAYER Metal5 ;
            RECT 21.64 1.64 106.08 86.08 ; 
        LAYER TopMetal1 ;
            RECT 22.24 2.24 105.48 85.48 ; 
    END 
END pole_core 
END LIBRARY 

