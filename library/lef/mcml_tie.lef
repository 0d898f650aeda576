VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_tie
  CLASS BLOCK ;
  FOREIGN mcml_tie 0 0 ;
  ORIGIN 0 0 ;
  SIZE 6.72 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.72 0.22 ;
        RECT 3.735 0.22 3.945 3.34 ;
        RECT 5.03 0.22 5.19 1.34 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 0.44 0.345 3.56 ;
        RECT 1.15 2.44 1.31 3.56 ;
        RECT 2.83 2.44 2.99 3.56 ;
        RECT 0 3.56 6.72 4 ;
    END
  END VDD
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.64 0.44 0.8 2.395 ;
        RECT 1.66 0.44 1.82 2.395 ;
        RECT 0.615 2.395 0.825 2.685 ;
        RECT 1.635 2.395 1.845 2.685 ;
        RECT 0.64 2.685 0.8 3.34 ;
        RECT 1.66 2.685 1.82 3.34 ;
      LAYER Metal2 ;
        RECT 0.575 2.44 1.885 2.64 ;
    END
  END ZN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.32 0.44 2.48 2.805 ;
        RECT 3.34 0.44 3.5 2.805 ;
        RECT 2.295 2.805 2.505 3.095 ;
        RECT 3.315 2.805 3.525 3.095 ;
        RECT 2.32 3.095 2.48 3.34 ;
        RECT 3.34 3.095 3.5 3.34 ;
      LAYER Metal2 ;
        RECT 2.255 2.85 3.565 3.05 ;
    END
  END Z
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 4.935 1.52 5.285 1.78 ;
      LAYER Metal2 ;
        RECT 0 1.55 6.72 1.75 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 2 1.405 2.26 ;
        RECT 2.735 2 3.085 2.26 ;
      LAYER Metal2 ;
        RECT 0 2.03 6.72 2.23 ;
    END
  END RFP
  OBS
      LAYER Metal1 ;
        RECT 1.15 0.44 1.31 0.81 ;
        RECT 2.83 0.44 2.99 0.81 ;
        RECT 4.15 0.44 4.31 0.81 ;
        RECT 5.91 0.44 6.07 0.81 ;
        RECT 1.125 0.81 1.335 1.1 ;
        RECT 2.805 0.81 3.015 1.1 ;
        RECT 4.125 0.81 4.335 1.1 ;
        RECT 5.885 0.81 6.095 1.1 ;
        RECT 1.15 1.1 1.31 1.34 ;
        RECT 2.83 1.1 2.99 1.34 ;
        RECT 4.15 1.1 4.31 1.34 ;
        RECT 5.91 1.1 6.07 1.34 ;
      LAYER Metal2 ;
        RECT 1.085 0.855 6.135 1.055 ;
      LAYER Via1 ;
        RECT 1.135 0.86 1.325 1.05 ;
        RECT 2.815 0.86 3.005 1.05 ;
        RECT 4.135 0.86 4.325 1.05 ;
        RECT 5.895 0.86 6.085 1.05 ;
        RECT 5.015 1.555 5.205 1.745 ;
        RECT 1.135 2.035 1.325 2.225 ;
        RECT 2.815 2.035 3.005 2.225 ;
        RECT 0.625 2.445 0.815 2.635 ;
        RECT 1.645 2.445 1.835 2.635 ;
        RECT 2.305 2.855 2.495 3.045 ;
        RECT 3.325 2.855 3.515 3.045 ;
  END
END mcml_tie

END LIBRARY
