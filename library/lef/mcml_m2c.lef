VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_m2c
  CLASS BLOCK ;
  FOREIGN mcml_m2c 0 0 ;
  ORIGIN 0 0 ;
  SIZE 13.44 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 13.44 0.22 ;
        RECT 3.44 0.22 3.6 1.34 ;
        RECT 7.39 0.22 7.55 1.34 ;
        RECT 8.83 0.22 8.99 1.34 ;
        RECT 10.24 0.22 10.4 1.34 ;
        RECT 12.19 0.22 12.35 1.34 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.39 2.44 1.55 3.56 ;
        RECT 5.47 2.44 5.63 3.56 ;
        RECT 7.39 2.44 7.55 3.56 ;
        RECT 8.83 2.44 8.99 3.56 ;
        RECT 10.24 2.44 10.4 3.56 ;
        RECT 12.19 2.44 12.35 3.56 ;
        RECT 0 3.56 13.44 4 ;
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
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.375 0.44 6.585 3.34 ;
    END
  END AN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.68 0.44 11.84 0.515 ;
        RECT 11.655 0.515 11.865 0.805 ;
        RECT 11.68 0.805 11.84 3.34 ;
      LAYER Metal2 ;
        RECT 11.66 0.105 11.86 1.34 ;
    END
  END Z
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 3.345 1.52 3.695 1.78 ;
      LAYER Metal2 ;
        RECT 0 1.55 13.44 1.75 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.03 13.44 2.23 ;
    END
  END RFP
  OBS
      LAYER Metal1 ;
        RECT 0.88 0.44 1.04 2.85 ;
        RECT 1.39 0.44 1.55 0.515 ;
        RECT 1.9 0.44 2.06 2.85 ;
        RECT 2.56 0.44 2.72 0.515 ;
        RECT 4.32 0.44 4.48 0.515 ;
        RECT 4.96 0.44 5.12 0.925 ;
        RECT 5.47 0.44 5.63 0.515 ;
        RECT 5.98 0.44 6.14 0.925 ;
        RECT 6.88 0.44 7.04 3.34 ;
        RECT 7.815 0.44 8.025 3.34 ;
        RECT 8.32 0.44 8.48 0.515 ;
        RECT 9.34 0.44 9.5 0.515 ;
        RECT 9.735 0.44 9.945 3.34 ;
        RECT 10.75 0.44 10.91 2.85 ;
        RECT 11.175 0.44 11.385 3.34 ;
        RECT 12.7 0.44 12.86 0.515 ;
        RECT 1.365 0.515 1.575 0.805 ;
        RECT 2.535 0.515 2.745 0.805 ;
        RECT 4.295 0.515 4.505 0.805 ;
        RECT 5.445 0.515 5.655 0.805 ;
        RECT 8.295 0.515 8.505 0.805 ;
        RECT 9.315 0.515 9.525 0.805 ;
        RECT 12.675 0.515 12.885 0.805 ;
        RECT 1.39 0.805 1.55 1.34 ;
        RECT 2.56 0.805 2.72 1.34 ;
        RECT 4.32 0.805 4.48 1.34 ;
        RECT 5.47 0.805 5.63 1.34 ;
        RECT 8.32 0.805 8.48 3.34 ;
        RECT 9.34 0.805 9.5 3.34 ;
        RECT 12.7 0.805 12.86 3.34 ;
        RECT 4.935 0.925 5.145 1.215 ;
        RECT 5.955 0.925 6.165 1.215 ;
        RECT 4.96 1.215 5.12 3.34 ;
        RECT 5.98 1.215 6.14 3.34 ;
        RECT 0.855 2.85 1.065 3.14 ;
        RECT 1.875 2.85 2.085 3.14 ;
        RECT 10.725 2.85 10.935 3.14 ;
        RECT 0.88 3.14 1.04 3.34 ;
        RECT 1.9 3.14 2.06 3.34 ;
        RECT 10.75 3.14 10.91 3.34 ;
      LAYER Metal2 ;
        RECT 1.37 0.105 1.57 1.34 ;
        RECT 2.54 0.105 2.74 1.34 ;
        RECT 4.3 0.105 4.5 1.34 ;
        RECT 4.94 0.105 5.14 1.34 ;
        RECT 5.45 0.105 5.65 1.34 ;
        RECT 5.96 0.105 6.16 1.34 ;
        RECT 8.3 0.105 8.5 1.34 ;
        RECT 9.32 0.105 9.52 1.34 ;
        RECT 9.74 0.105 9.94 1.34 ;
        RECT 12.68 0.105 12.88 1.34 ;
        RECT 0.86 2.44 1.06 3.675 ;
        RECT 1.88 2.44 2.08 3.675 ;
        RECT 7.82 2.44 8.02 3.675 ;
        RECT 10.73 2.44 10.93 3.675 ;
        RECT 11.18 2.44 11.38 3.675 ;
      LAYER Metal3 ;
        RECT 1.325 0.15 5.695 0.35 ;
        RECT 8.255 0.15 9.985 0.35 ;
        RECT 11.615 0.15 12.925 0.35 ;
        RECT 4.895 0.56 6.205 0.76 ;
        RECT 0.815 2.485 8.065 2.685 ;
        RECT 10.685 2.485 11.425 2.685 ;
      LAYER Via1 ;
        RECT 1.375 0.565 1.565 0.755 ;
        RECT 2.545 0.565 2.735 0.755 ;
        RECT 4.305 0.565 4.495 0.755 ;
        RECT 5.455 0.565 5.645 0.755 ;
        RECT 8.305 0.565 8.495 0.755 ;
        RECT 9.325 0.565 9.515 0.755 ;
        RECT 9.745 0.565 9.935 0.755 ;
        RECT 11.665 0.565 11.855 0.755 ;
        RECT 12.685 0.565 12.875 0.755 ;
        RECT 4.945 0.975 5.135 1.165 ;
        RECT 5.965 0.975 6.155 1.165 ;
        RECT 3.425 1.555 3.615 1.745 ;
        RECT 0.865 2.9 1.055 3.09 ;
        RECT 1.885 2.9 2.075 3.09 ;
        RECT 7.825 2.9 8.015 3.09 ;
        RECT 10.735 2.9 10.925 3.09 ;
        RECT 11.185 2.9 11.375 3.09 ;
      LAYER Via2 ;
        RECT 1.375 0.155 1.565 0.345 ;
        RECT 2.545 0.155 2.735 0.345 ;
        RECT 4.305 0.155 4.495 0.345 ;
        RECT 5.455 0.155 5.645 0.345 ;
        RECT 8.305 0.155 8.495 0.345 ;
        RECT 9.325 0.155 9.515 0.345 ;
        RECT 9.745 0.155 9.935 0.345 ;
        RECT 11.665 0.155 11.855 0.345 ;
        RECT 12.685 0.155 12.875 0.345 ;
        RECT 4.945 0.565 5.135 0.755 ;
        RECT 5.965 0.565 6.155 0.755 ;
        RECT 0.865 2.49 1.055 2.68 ;
        RECT 1.885 2.49 2.075 2.68 ;
        RECT 7.825 2.49 8.015 2.68 ;
        RECT 10.735 2.49 10.925 2.68 ;
        RECT 11.185 2.49 11.375 2.68 ;
  END
END mcml_m2c

END LIBRARY
