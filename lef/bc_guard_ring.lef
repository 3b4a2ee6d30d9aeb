VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO bc_guard_ring ; 
    CLASS BLOCK  ;
    FOREIGN bc_guard_ring 0 0 ;
    ORIGIN 0 0 ;
    SIZE 80 BY 2.75 ;
    SYMMETRY X Y ;
    PIN VDD 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 1.51 80 2.51 ; 
        END 
    END VDD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0 0.03 80 1.03 ; 
        END 
    END VSS 
END bc_guard_ring 
END LIBRARY 

