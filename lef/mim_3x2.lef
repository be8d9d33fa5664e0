# mim_3x2: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO mim_3x2 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 21.8 BY 35.08 ;
    PIN TOP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 0.6 33.44 21.2 35.08 ; 
        END 
    END TOP 
    PIN BOT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal5 ;
                RECT 0 0 21.8 1.64 ; 
        END 
    END BOT 
    OBS 
        LAYER Metal5 ;
            RECT 0 1.64 21.8 34.04 ; 
        LAYER TopMetal1 ;
            RECT 0.6 2.24 21.2 33.44 ; 
    END 
END mim_3x2 
END LIBRARY 

