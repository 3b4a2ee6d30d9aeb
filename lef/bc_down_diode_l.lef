VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO bc_down_diode_l ; 
    CLASS BLOCK  ;
    FOREIGN bc_down_diode_l 0 0 ;
    ORIGIN 0 0 ;
    SIZE 3.5 BY 9.5 ;
    SYMMETRY X Y ;
    PIN PAD 
        DIRECTION INOUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.9 0.84 2.6 8.66 ; 
        END 
    END PAD 
    PIN VSS 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER Metal1 ;
                RECT 0.03 0.03 3.47 0.53 ; 
                RECT 0.03 8.97 3.47 9.47 ; 
                RECT 0.03 0.53 0.53 8.97 ; 
                RECT 2.97 0.53 3.47 8.97 ; 
        END 
    END VSS 
END bc_down_diode_l 
END LIBRARY 

