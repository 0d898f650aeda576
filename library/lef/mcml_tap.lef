VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_tap
  CLASS BLOCK ;
  FOREIGN mcml_tap 0 0 ;
  ORIGIN 0 0 ;
  SIZE 0.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 0.96 0.22 ;
        RECT 0.4 0.22 0.56 0.9 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 2.08 0.56 3.56 ;
        RECT 0 3.56 0.96 4 ;
    END
  END VDD
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 1.15 0.56 1.505 ;
        RECT 0.375 1.505 0.585 1.795 ;
      LAYER Metal2 ;
        RECT 0 1.55 0.96 1.75 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.03 0.96 2.23 ;
    END
  END RFP
  OBS
      LAYER Via1 ;
        RECT 0.385 1.555 0.575 1.745 ;
  END
END mcml_tap

END LIBRARY
