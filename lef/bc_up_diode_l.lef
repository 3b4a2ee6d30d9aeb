VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO bc_up_diode_l ; 
    CLASS BLOCK  ;
    FOREIGN bc_up_diode_l 0 0 ;
    ORIGIN 0 0 ;
    SIZE 2.71 BY 12.27 ;
    SYMMETRY X Y ;
    PIN PAD 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 1.48 1.31 1.74 11.09 ; 
        END 
    END PAD 
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.24 0.24 2.47 0.74 ; 
                RECT 0.24 11.53 2.47 12.03 ; 
                RECT 0.24 0.74 0.74 11.53 ; 
                RECT 1.97 0.74 2.47 11.53 ; 
                RECT 0.74 0.74 1.23 11.09 ; 
                RECT 0.97 0.74 1.435 1.09 ; 
        END 
    END VDD 
END bc_up_diode_l 
END LIBRARY 

