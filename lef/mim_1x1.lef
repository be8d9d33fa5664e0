# mim_1x1: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO mim_1x1 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 11.2 BY 13.88 ;
    PIN TOP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 0.6 12.24 10.6 13.88 ; 
        END 
    END TOP 
    PIN BOT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal5 ;
                RECT 0 0 11.2 1.64 ; 
        END 
    END BOT 
    OBS 
        LAYER Metal5 ;
            RECT 0 1.64 11.2 12.84 ; 
        LAYER TopMetal1 ;
            RECT 0.6 2.24 10.6 12.24 ; 
    END 
END mim_1x1 
END LIBRARY 

