VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO bc_up_diode_s ; 
    CLASS BLOCK  ;
    FOREIGN bc_up_diode_s 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2.71 BY 7.25 ;
    SYMMETRY X Y ;
    PIN PAD 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.48 1.34 1.74 6.02 ; 
        END 
    END PAD 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 0.24 2.47 0.74 ; 
                RECT 0.24 6.51 2.47 7.01 ; 
                RECT 0.24 0.74 0.74 6.51 ; 
                RECT 1.97 0.74 2.47 6.51 ; 
                RECT 0.74 0.74 1.23 6.02 ; 
                RECT 0.97 0.74 1.435 1.09 ; 
        END 
    END VDD 
END bc_up_diode_s 
END LIBRARY 

