VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_buf_x1
  CLASS BLOCK ;
  FOREIGN mcml_buf_x1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 6.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 6.24 0.22 ;
        RECT 4.995 0.22 5.155 1.34 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.155 2.44 1.315 3.56 ;
        RECT 2.685 2.44 2.845 3.56 ;
        RECT 0 3.56 6.24 4 ;
    END
  END VDD
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.645 0.44 0.805 2.395 ;
        RECT 0.62 2.395 0.83 2.685 ;
        RECT 0.645 2.685 0.805 3.34 ;
    END
  END ZN
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.16 0.44 0.37 1.52 ;
        RECT 0.09 1.52 0.44 1.78 ;
        RECT 0.16 1.78 0.37 3.34 ;
    END
  END A
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.175 0.44 2.335 2.805 ;
        RECT 2.15 2.805 2.36 3.095 ;
        RECT 2.175 3.095 2.335 3.34 ;
    END
  END Z
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.63 0.44 3.84 1.52 ;
        RECT 3.56 1.52 3.91 1.78 ;
        RECT 3.63 1.78 3.84 3.34 ;
    END
  END AN
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0 1.55 6.24 1.75 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.03 6.24 2.23 ;
    END
  END RFP
  OBS
      LAYER Metal1 ;
        RECT 1.155 0.44 1.315 0.81 ;
        RECT 1.665 0.44 1.825 2.395 ;
        RECT 2.685 0.44 2.845 0.81 ;
        RECT 3.195 0.44 3.355 2.805 ;
        RECT 4.115 0.44 4.275 0.81 ;
        RECT 5.875 0.44 6.035 0.81 ;
        RECT 1.13 0.81 1.34 1.1 ;
        RECT 2.66 0.81 2.87 1.1 ;
        RECT 4.09 0.81 4.3 1.1 ;
        RECT 5.85 0.81 6.06 1.1 ;
        RECT 1.155 1.1 1.315 1.34 ;
        RECT 2.685 1.1 2.845 1.34 ;
        RECT 4.115 1.1 4.275 1.34 ;
        RECT 5.875 1.1 6.035 1.34 ;
        RECT 4.9 1.52 5.25 1.78 ;
        RECT 1.06 2 1.41 2.26 ;
        RECT 2.59 2 2.94 2.26 ;
        RECT 1.64 2.395 1.85 2.685 ;
        RECT 1.665 2.685 1.825 3.34 ;
        RECT 3.17 2.805 3.38 3.095 ;
        RECT 3.195 3.095 3.355 3.34 ;
      LAYER Metal2 ;
        RECT 1.09 0.855 6.1 1.055 ;
        RECT 0.58 2.44 1.89 2.64 ;
        RECT 2.11 2.85 3.42 3.05 ;
  END
END mcml_buf_x1

END LIBRARY
