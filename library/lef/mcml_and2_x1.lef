VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_and2_x1
  CLASS BLOCK ;
  FOREIGN mcml_and2_x1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 14.88 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 14.88 0.22 ;
        RECT 10.55 0.22 10.71 1.34 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.39 2.44 1.55 3.56 ;
        RECT 4.51 2.44 4.67 3.56 ;
        RECT 0 3.56 14.88 4 ;
    END
  END VDD
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.88 0.44 1.04 2.85 ;
        RECT 0.855 2.85 1.065 3.14 ;
        RECT 0.88 3.14 1.04 3.34 ;
      LAYER Metal2 ;
        RECT 0.86 2.44 1.06 3.675 ;
    END
  END ZN
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.44 0.585 3.34 ;
    END
  END B
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4 0.44 4.16 2.85 ;
        RECT 3.975 2.85 4.185 3.14 ;
        RECT 4 3.14 4.16 3.34 ;
      LAYER Metal2 ;
        RECT 3.98 2.44 4.18 3.675 ;
    END
  END Z
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.495 0.44 3.705 3.34 ;
    END
  END BN
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.615 0.44 6.825 3.34 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.895 0.44 12.105 3.34 ;
    END
  END AN
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 10.455 1.52 10.805 1.78 ;
      LAYER Metal2 ;
        RECT 0 1.55 14.88 1.75 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 2 1.645 2.26 ;
        RECT 4.415 2 4.765 2.26 ;
      LAYER Metal2 ;
        RECT 0 2.03 14.88 2.23 ;
    END
  END RFP
  OBS
      LAYER Metal1 ;
        RECT 1.39 0.44 1.55 0.515 ;
        RECT 1.9 0.44 2.06 2.85 ;
        RECT 2.41 0.44 2.57 0.515 ;
        RECT 2.92 0.44 3.08 2.85 ;
        RECT 4.51 0.44 4.67 0.515 ;
        RECT 5.02 0.44 5.18 2.85 ;
        RECT 5.53 0.44 5.69 0.515 ;
        RECT 6.04 0.44 6.2 2.85 ;
        RECT 7.12 0.44 7.28 0.515 ;
        RECT 7.63 0.44 7.79 0.925 ;
        RECT 8.14 0.44 8.3 0.515 ;
        RECT 8.65 0.44 8.81 0.925 ;
        RECT 9.16 0.44 9.32 0.515 ;
        RECT 9.67 0.44 9.83 0.925 ;
        RECT 11.43 0.44 11.59 0.925 ;
        RECT 12.4 0.44 12.56 2.85 ;
        RECT 12.91 0.44 13.07 0.925 ;
        RECT 13.42 0.44 13.58 2.85 ;
        RECT 13.93 0.44 14.09 0.925 ;
        RECT 14.44 0.44 14.6 2.85 ;
        RECT 1.365 0.515 1.575 0.805 ;
        RECT 2.385 0.515 2.595 0.805 ;
        RECT 4.485 0.515 4.695 0.805 ;
        RECT 5.505 0.515 5.715 0.805 ;
        RECT 7.095 0.515 7.305 0.805 ;
        RECT 8.115 0.515 8.325 0.805 ;
        RECT 9.135 0.515 9.345 0.805 ;
        RECT 1.39 0.805 1.55 1.34 ;
        RECT 2.41 0.805 2.57 1.34 ;
        RECT 4.51 0.805 4.67 1.34 ;
        RECT 5.53 0.805 5.69 1.34 ;
        RECT 7.12 0.805 7.28 1.34 ;
        RECT 8.14 0.805 8.3 1.34 ;
        RECT 9.16 0.805 9.32 1.34 ;
        RECT 7.605 0.925 7.815 1.215 ;
        RECT 8.625 0.925 8.835 1.215 ;
        RECT 9.645 0.925 9.855 1.215 ;
        RECT 11.405 0.925 11.615 1.215 ;
        RECT 12.885 0.925 13.095 1.215 ;
        RECT 13.905 0.925 14.115 1.215 ;
        RECT 7.63 1.215 7.79 1.34 ;
        RECT 8.65 1.215 8.81 1.34 ;
        RECT 9.67 1.215 9.83 1.34 ;
        RECT 11.43 1.215 11.59 1.34 ;
        RECT 12.91 1.215 13.07 1.34 ;
        RECT 13.93 1.215 14.09 1.34 ;
        RECT 1.875 2.85 2.085 3.14 ;
        RECT 2.895 2.85 3.105 3.14 ;
        RECT 4.995 2.85 5.205 3.14 ;
        RECT 6.015 2.85 6.225 3.14 ;
        RECT 12.375 2.85 12.585 3.14 ;
        RECT 13.395 2.85 13.605 3.14 ;
        RECT 14.415 2.85 14.625 3.14 ;
        RECT 1.9 3.14 2.06 3.34 ;
        RECT 2.92 3.14 3.08 3.34 ;
        RECT 5.02 3.14 5.18 3.34 ;
        RECT 6.04 3.14 6.2 3.34 ;
        RECT 12.4 3.14 12.56 3.34 ;
        RECT 13.42 3.14 13.58 3.34 ;
        RECT 14.44 3.14 14.6 3.34 ;
      LAYER Metal2 ;
        RECT 1.37 0.105 1.57 1.34 ;
        RECT 2.39 0.105 2.59 1.34 ;
        RECT 4.49 0.105 4.69 1.34 ;
        RECT 5.51 0.105 5.71 1.34 ;
        RECT 7.1 0.105 7.3 1.34 ;
        RECT 7.61 0.105 7.81 1.34 ;
        RECT 8.12 0.105 8.32 1.34 ;
        RECT 8.63 0.105 8.83 1.34 ;
        RECT 9.14 0.105 9.34 1.34 ;
        RECT 9.65 0.105 9.85 1.34 ;
        RECT 11.41 0.105 11.61 1.34 ;
        RECT 12.89 0.105 13.09 1.34 ;
        RECT 13.91 0.105 14.11 1.34 ;
        RECT 1.88 2.44 2.08 3.675 ;
        RECT 2.9 2.44 3.1 3.675 ;
        RECT 5 2.44 5.2 3.675 ;
        RECT 6.02 2.44 6.22 3.675 ;
        RECT 12.38 2.44 12.58 3.675 ;
        RECT 13.4 2.44 13.6 3.675 ;
        RECT 14.42 2.44 14.62 3.675 ;
      LAYER Metal3 ;
        RECT 1.325 0.15 9.385 0.35 ;
        RECT 7.565 0.56 14.155 0.76 ;
        RECT 0.815 2.485 3.145 2.685 ;
        RECT 3.935 2.485 14.665 2.685 ;
      LAYER Via1 ;
        RECT 1.375 0.565 1.565 0.755 ;
        RECT 2.395 0.565 2.585 0.755 ;
        RECT 4.495 0.565 4.685 0.755 ;
        RECT 5.515 0.565 5.705 0.755 ;
        RECT 7.105 0.565 7.295 0.755 ;
        RECT 8.125 0.565 8.315 0.755 ;
        RECT 9.145 0.565 9.335 0.755 ;
        RECT 7.615 0.975 7.805 1.165 ;
        RECT 8.635 0.975 8.825 1.165 ;
        RECT 9.655 0.975 9.845 1.165 ;
        RECT 11.415 0.975 11.605 1.165 ;
        RECT 12.895 0.975 13.085 1.165 ;
        RECT 13.915 0.975 14.105 1.165 ;
        RECT 10.535 1.555 10.725 1.745 ;
        RECT 1.375 2.035 1.565 2.225 ;
        RECT 4.495 2.035 4.685 2.225 ;
        RECT 0.865 2.9 1.055 3.09 ;
        RECT 1.885 2.9 2.075 3.09 ;
        RECT 2.905 2.9 3.095 3.09 ;
        RECT 3.985 2.9 4.175 3.09 ;
        RECT 5.005 2.9 5.195 3.09 ;
        RECT 6.025 2.9 6.215 3.09 ;
        RECT 12.385 2.9 12.575 3.09 ;
        RECT 13.405 2.9 13.595 3.09 ;
        RECT 14.425 2.9 14.615 3.09 ;
      LAYER Via2 ;
        RECT 1.375 0.155 1.565 0.345 ;
        RECT 2.395 0.155 2.585 0.345 ;
        RECT 4.495 0.155 4.685 0.345 ;
        RECT 5.515 0.155 5.705 0.345 ;
        RECT 7.105 0.155 7.295 0.345 ;
        RECT 8.125 0.155 8.315 0.345 ;
        RECT 9.145 0.155 9.335 0.345 ;
        RECT 7.615 0.565 7.805 0.755 ;
        RECT 8.635 0.565 8.825 0.755 ;
        RECT 9.655 0.565 9.845 0.755 ;
        RECT 11.415 0.565 11.605 0.755 ;
        RECT 12.895 0.565 13.085 0.755 ;
        RECT 13.915 0.565 14.105 0.755 ;
        RECT 0.865 2.49 1.055 2.68 ;
        RECT 1.885 2.49 2.075 2.68 ;
        RECT 2.905 2.49 3.095 2.68 ;
        RECT 3.985 2.49 4.175 2.68 ;
        RECT 5.005 2.49 5.195 2.68 ;
        RECT 6.025 2.49 6.215 2.68 ;
        RECT 12.385 2.49 12.575 2.68 ;
        RECT 13.405 2.49 13.595 2.68 ;
        RECT 14.425 2.49 14.615 2.68 ;
  END
END mcml_and2_x1

END LIBRARY
