VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO bc_down_diode_s ; 
    CLASS BLOCK  ;
    FOREIGN bc_down_diode_s 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.5 BY 3.5 ;
    SYMMETRY X Y ;
    PIN PAD 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.9 0.9 2.6 2.6 ; 
        END 
    END PAD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.03 0.03 3.47 0.53 ; 
                RECT 0.03 2.97 3.47 3.47 ; 
                RECT 0.03 0.53 0.53 2.97 ; 
                RECT 2.97 0.53 3.47 2.97 ; 
        END 
    END VSS 
END bc_down_diode_s 
END LIBRARY 

