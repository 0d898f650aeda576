VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_fill8
  CLASS BLOCK ;
  FOREIGN mcml_fill8 0 0 ;
  ORIGIN 0 0 ;
  SIZE 3.84 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 3.84 0.22 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 3.84 4 ;
    END
  END VDD
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 1.84 0.5 2 1.505 ;
        RECT 1.815 1.505 2.025 1.795 ;
      LAYER Metal2 ;
        RECT 0 1.55 3.84 1.75 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 1.815 1.985 2.025 2.275 ;
        RECT 1.84 2.275 2 3.13 ;
      LAYER Metal2 ;
        RECT 0 2.03 3.84 2.23 ;
    END
  END RFP
  OBS
      LAYER Via1 ;
        RECT 1.825 1.555 2.015 1.745 ;
        RECT 1.825 2.035 2.015 2.225 ;
  END
END mcml_fill8

END LIBRARY
