# mim_3x4: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO mim_3x4 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 43 BY 35.08 ;
    PIN TOP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 0.6 33.44 42.4 35.08 ; 
        END 
    END TOP 
    PIN BOT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal5 ;
                RECT 0 0 43 1.64 ; 
        END 
    END BOT 
    OBS 
        LAYER Metal5 ;
            RECT 0 1.64 43 34.04 ; 
        LAYER TopMetal1 ;
            RECT 0.6 2.24 42.4 33.44 ; 
    END 
END mim_3x4 
END LIBRARY 

