# mim_2x3: written by ammlay from placement data; do not edit
VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
UNITS 
    DATABASE MICRONS 1000 ; 
END UNITS 
MACRO mim_2x3 
    CLASS BLOCK  ;
    ORIGIN 0 0 ;
    SIZE 32.4 BY 24.48 ;
    PIN TOP 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER TopMetal1 ;
                RECT 0.6 22.84 31.8 24.48 ; 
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
            RECT 0 1.64 32.4 23.44 ; 
        LAYER TopMetal1 ;
            RECT 0.6 2.24 31.8 22.84 ; 
    END 
END mim_2x3 
END LIBRARY 

