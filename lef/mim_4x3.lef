# mim_4x3: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO mim_4x3 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 32.4 BY 45.68 ;
    PIN TOP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 0.6 44.04 31.8 45.68 ; 
        END 
    END TOP 
    PIN BOT 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal5 ;
                RECT 0 0 32.4 1.64 ; 
        END 
    END BOT 
    OBS 
        LAYER Metal5 ;
            RECT 0 1.64 32.4 44.64 ; 
        LAYER TopMetal1 ;
            RECT 0.6 2.24 31.8 44.04 ; 
    END 
END mim_4x3 
END LIBRARY 

