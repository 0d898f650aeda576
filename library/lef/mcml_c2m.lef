VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_c2m
  CLASS BLOCK ;
  FOREIGN mcml_c2m 0 0 ;
  ORIGIN 0 0 ;
  SIZE 11.04 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 11.04 0.22 ;
        RECT 1.39 0.22 1.55 1.34 ;
        RECT 3.31 0.22 3.47 1.34 ;
        RECT 7.28 0.22 7.44 1.34 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.39 2.44 1.55 3.56 ;
        RECT 3.31 2.44 3.47 3.56 ;
        RECT 5.23 2.44 5.39 3.56 ;
        RECT 9.31 2.44 9.47 3.56 ;
        RECT 0 3.56 11.04 4 ;
    END
  END VDD
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.44 0.585 3.34 ;
    END
  END A
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.72 0.44 4.88 0.925 ;
        RECT 4.695 0.925 4.905 1.215 ;
        RECT 4.72 1.215 4.88 3.34 ;
      LAYER Metal2 ;
        RECT 4.7 0.105 4.9 1.34 ;
    END
  END ZN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.8 0.44 8.96 0.925 ;
        RECT 8.775 0.925 8.985 1.215 ;
        RECT 8.8 1.215 8.96 3.34 ;
      LAYER Metal2 ;
        RECT 8.78 0.105 8.98 1.34 ;
    END
  END Z
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 7.185 1.52 7.535 1.78 ;
      LAYER Metal2 ;
        RECT 0 1.55 11.04 1.75 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 5.135 2 5.485 2.26 ;
        RECT 9.215 2 9.565 2.26 ;
      LAYER Metal2 ;
        RECT 0 2.03 11.04 2.23 ;
    END
  END RFP
  OBS
      LAYER Metal1 ;
        RECT 0.88 0.44 1.04 2.85 ;
        RECT 1.9 0.44 2.06 2.85 ;
        RECT 2.295 0.44 2.505 3.34 ;
        RECT 2.8 0.44 2.96 0.515 ;
        RECT 3.82 0.44 3.98 0.515 ;
        RECT 4.215 0.44 4.425 3.34 ;
        RECT 5.23 0.44 5.39 0.515 ;
        RECT 5.74 0.44 5.9 0.925 ;
        RECT 6.4 0.44 6.56 0.515 ;
        RECT 8.16 0.44 8.32 0.515 ;
        RECT 9.31 0.44 9.47 0.515 ;
        RECT 9.82 0.44 9.98 0.925 ;
        RECT 10.215 0.44 10.425 3.34 ;
        RECT 2.775 0.515 2.985 0.805 ;
        RECT 3.795 0.515 4.005 0.805 ;
        RECT 5.205 0.515 5.415 0.805 ;
        RECT 6.375 0.515 6.585 0.805 ;
        RECT 8.135 0.515 8.345 0.805 ;
        RECT 9.285 0.515 9.495 0.805 ;
        RECT 2.8 0.805 2.96 3.34 ;
        RECT 3.82 0.805 3.98 3.34 ;
        RECT 5.23 0.805 5.39 1.34 ;
        RECT 6.4 0.805 6.56 1.34 ;
        RECT 8.16 0.805 8.32 1.34 ;
        RECT 9.31 0.805 9.47 1.34 ;
        RECT 5.715 0.925 5.925 1.215 ;
        RECT 9.795 0.925 10.005 1.215 ;
        RECT 5.74 1.215 5.9 3.34 ;
        RECT 9.82 1.215 9.98 3.34 ;
        RECT 0.855 2.85 1.065 3.14 ;
        RECT 1.875 2.85 2.085 3.14 ;
        RECT 0.88 3.14 1.04 3.34 ;
        RECT 1.9 3.14 2.06 3.34 ;
      LAYER Metal2 ;
        RECT 2.78 0.105 2.98 1.34 ;
        RECT 3.8 0.105 4 1.34 ;
        RECT 4.22 0.105 4.42 1.34 ;
        RECT 5.21 0.105 5.41 1.34 ;
        RECT 5.72 0.105 5.92 1.34 ;
        RECT 6.38 0.105 6.58 1.34 ;
        RECT 8.14 0.105 8.34 1.34 ;
        RECT 9.29 0.105 9.49 1.34 ;
        RECT 9.8 0.105 10 1.34 ;
        RECT 0.86 2.44 1.06 3.675 ;
        RECT 1.88 2.44 2.08 3.675 ;
        RECT 2.3 2.44 2.5 3.675 ;
        RECT 10.22 2.44 10.42 3.675 ;
      LAYER Metal3 ;
        RECT 2.735 0.15 4.465 0.35 ;
        RECT 5.165 0.15 9.535 0.35 ;
        RECT 4.655 0.56 5.965 0.76 ;
        RECT 8.735 0.56 10.045 0.76 ;
        RECT 0.815 2.485 10.465 2.685 ;
      LAYER Via1 ;
        RECT 2.785 0.565 2.975 0.755 ;
        RECT 3.805 0.565 3.995 0.755 ;
        RECT 4.225 0.565 4.415 0.755 ;
        RECT 5.215 0.565 5.405 0.755 ;
        RECT 6.385 0.565 6.575 0.755 ;
        RECT 8.145 0.565 8.335 0.755 ;
        RECT 9.295 0.565 9.485 0.755 ;
        RECT 4.705 0.975 4.895 1.165 ;
        RECT 5.725 0.975 5.915 1.165 ;
        RECT 8.785 0.975 8.975 1.165 ;
        RECT 9.805 0.975 9.995 1.165 ;
        RECT 7.265 1.555 7.455 1.745 ;
        RECT 5.215 2.035 5.405 2.225 ;
        RECT 9.295 2.035 9.485 2.225 ;
        RECT 0.865 2.9 1.055 3.09 ;
        RECT 1.885 2.9 2.075 3.09 ;
        RECT 2.305 2.9 2.495 3.09 ;
        RECT 10.225 2.9 10.415 3.09 ;
      LAYER Via2 ;
        RECT 2.785 0.155 2.975 0.345 ;
        RECT 3.805 0.155 3.995 0.345 ;
        RECT 4.225 0.155 4.415 0.345 ;
        RECT 5.215 0.155 5.405 0.345 ;
        RECT 6.385 0.155 6.575 0.345 ;
        RECT 8.145 0.155 8.335 0.345 ;
        RECT 9.295 0.155 9.485 0.345 ;
        RECT 4.705 0.565 4.895 0.755 ;
        RECT 5.725 0.565 5.915 0.755 ;
        RECT 8.785 0.565 8.975 0.755 ;
        RECT 9.805 0.565 9.995 0.755 ;
        RECT 0.865 2.49 1.055 2.68 ;
        RECT 1.885 2.49 2.075 2.68 ;
        RECT 2.305 2.49 2.495 2.68 ;
        RECT 10.225 2.49 10.415 2.68 ;
  END
END mcml_c2m

END LIBRARY
