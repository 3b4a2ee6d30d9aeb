MACRO sg13g2_IOPadAnalog
    CLASS PAD INOUT ;
    SIZE 80.000 BY 180.000 ;
  PIN iovdd
    PORT
      LAYER Metal3 ;
        RECT 0.000 66.000 80.000 91.500 ;
    END
  END iovdd
  PIN vdd
    PORT
      LAYER Metal3 ;
        RECT 2.000 160.000 80.000 178.000 ;
    END
  END vdd
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 80.000 180.000 ;
  END
END sg13g2_IOPadAnalog
