VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_fill4
  CLASS BLOCK ;
  FOREIGN mcml_fill4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 0.5 1.04 1.505 ;
        RECT 0.855 1.505 1.065 1.795 ;
      LAYER Metal2 ;
        RECT 0 1.55 1.92 1.75 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 0.855 1.985 1.065 2.275 ;
        RECT 0.88 2.275 1.04 3.13 ;
      LAYER Metal2 ;
        RECT 0 2.03 1.92 2.23 ;
    END
  END RFP
  OBS
      LAYER Via1 ;
        RECT 0.865 1.555 1.055 1.745 ;
        RECT 0.865 2.035 1.055 2.225 ;
  END
END mcml_fill4

END LIBRARY
