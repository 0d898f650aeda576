VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_buf_x2
  CLASS BLOCK ;
  FOREIGN mcml_buf_x2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 10.56 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.56 0.22 ;
        RECT 7.19 0.22 7.35 1.34 ;
        RECT 8.95 0.22 9.11 1.34 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.15 2.44 1.31 3.56 ;
        RECT 2.17 2.44 2.33 3.56 ;
        RECT 3.79 2.44 3.95 3.56 ;
        RECT 4.81 2.44 4.97 3.56 ;
        RECT 0 3.56 10.56 4 ;
    END
  END VDD
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.64 0.44 0.8 2.395 ;
        RECT 1.66 0.44 1.82 2.395 ;
        RECT 2.68 0.44 2.84 2.395 ;
        RECT 0.615 2.395 0.825 2.685 ;
        RECT 1.635 2.395 1.845 2.685 ;
        RECT 2.655 2.395 2.865 2.685 ;
        RECT 0.64 2.685 0.8 3.34 ;
        RECT 1.66 2.685 1.82 3.34 ;
        RECT 2.68 2.685 2.84 3.34 ;
      LAYER Metal2 ;
        RECT 0.575 2.44 2.905 2.64 ;
    END
  END ZN
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 0.44 0.345 3.34 ;
    END
  END A
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.28 0.44 3.44 2.805 ;
        RECT 4.3 0.44 4.46 2.805 ;
        RECT 5.32 0.44 5.48 2.805 ;
        RECT 3.255 2.805 3.465 3.095 ;
        RECT 4.275 2.805 4.485 3.095 ;
        RECT 5.295 2.805 5.505 3.095 ;
        RECT 3.28 3.095 3.44 3.34 ;
        RECT 4.3 3.095 4.46 3.34 ;
        RECT 5.32 3.095 5.48 3.34 ;
      LAYER Metal2 ;
        RECT 3.215 2.85 5.545 3.05 ;
    END
  END Z
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.895 0.44 6.105 3.34 ;
    END
  END AN
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 7.095 1.52 7.445 1.78 ;
        RECT 8.855 1.52 9.205 1.78 ;
      LAYER Metal2 ;
        RECT 0 1.55 10.56 1.75 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 2 1.405 2.26 ;
        RECT 2.075 2 2.425 2.26 ;
        RECT 3.695 2 4.045 2.26 ;
        RECT 4.715 2 5.065 2.26 ;
      LAYER Metal2 ;
        RECT 0 2.03 10.56 2.23 ;
    END
  END RFP
  OBS
      LAYER Metal1 ;
        RECT 1.15 0.44 1.31 0.81 ;
        RECT 2.17 0.44 2.33 0.81 ;
        RECT 3.79 0.44 3.95 0.81 ;
        RECT 4.81 0.44 4.97 0.81 ;
        RECT 6.31 0.44 6.47 0.81 ;
        RECT 8.07 0.44 8.23 0.81 ;
        RECT 9.83 0.44 9.99 0.81 ;
        RECT 1.125 0.81 1.335 1.1 ;
        RECT 2.145 0.81 2.355 1.1 ;
        RECT 3.765 0.81 3.975 1.1 ;
        RECT 4.785 0.81 4.995 1.1 ;
        RECT 6.285 0.81 6.495 1.1 ;
        RECT 8.045 0.81 8.255 1.1 ;
        RECT 9.805 0.81 10.015 1.1 ;
        RECT 1.15 1.1 1.31 1.34 ;
        RECT 2.17 1.1 2.33 1.34 ;
        RECT 3.79 1.1 3.95 1.34 ;
        RECT 4.81 1.1 4.97 1.34 ;
        RECT 6.31 1.1 6.47 1.34 ;
        RECT 8.07 1.1 8.23 1.34 ;
        RECT 9.83 1.1 9.99 1.34 ;
      LAYER Metal2 ;
        RECT 1.085 0.855 10.055 1.055 ;
      LAYER Via1 ;
        RECT 1.135 0.86 1.325 1.05 ;
        RECT 2.155 0.86 2.345 1.05 ;
        RECT 3.775 0.86 3.965 1.05 ;
        RECT 4.795 0.86 4.985 1.05 ;
        RECT 6.295 0.86 6.485 1.05 ;
        RECT 8.055 0.86 8.245 1.05 ;
        RECT 9.815 0.86 10.005 1.05 ;
        RECT 7.175 1.555 7.365 1.745 ;
        RECT 8.935 1.555 9.125 1.745 ;
        RECT 1.135 2.035 1.325 2.225 ;
        RECT 2.155 2.035 2.345 2.225 ;
        RECT 3.775 2.035 3.965 2.225 ;
        RECT 4.795 2.035 4.985 2.225 ;
        RECT 0.625 2.445 0.815 2.635 ;
        RECT 1.645 2.445 1.835 2.635 ;
        RECT 2.665 2.445 2.855 2.635 ;
        RECT 3.265 2.855 3.455 3.045 ;
        RECT 4.285 2.855 4.475 3.045 ;
        RECT 5.305 2.855 5.495 3.045 ;
  END
END mcml_buf_x2

END LIBRARY
