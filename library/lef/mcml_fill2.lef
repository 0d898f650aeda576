VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_fill2
  CLASS BLOCK ;
  FOREIGN mcml_fill2 0 0 ;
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
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 0.96 4 ;
    END
  END VDD
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 0.5 0.56 1.505 ;
        RECT 0.375 1.505 0.585 1.795 ;
      LAYER Metal2 ;
        RECT 0 1.55 0.96 1.75 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.985 0.585 2.275 ;
        RECT 0.4 2.275 0.56 3.13 ;
      LAYER Metal2 ;
        RECT 0 2.03 0.96 2.23 ;
    END
  END RFP
  OBS
      LAYER Via1 ;
        RECT 0.385 1.555 0.575 1.745 ;
        RECT 0.385 2.035 0.575 2.225 ;
  END
END mcml_fill2

END LIBRARY
