VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_buf_x2
  CLASS BLOCK ;
  FOREIGN mcml_buf_x2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 10.08 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 10.08 0.22 ;
        RECT 7.035 0.22 7.195 1.34 ;
        RECT 8.795 0.22 8.955 1.34 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.155 2.44 1.315 3.56 ;
        RECT 2.175 2.44 2.335 3.56 ;
        RECT 3.705 2.44 3.865 3.56 ;
        RECT 4.725 2.44 4.885 3.56 ;
        RECT 0 3.56 10.08 4 ;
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
        RECT 3.195 0.44 3.355 2.805 ;
        RECT 3.17 2.805 3.38 3.095 ;
        RECT 3.195 3.095 3.355 3.34 ;
    END
  END Z
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.67 0.44 5.88 1.52 ;
        RECT 5.6 1.52 5.95 1.78 ;
        RECT 5.67 1.78 5.88 3.34 ;
    END
  END AN
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0 1.55 10.08 1.75 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.03 10.08 2.23 ;
    END
  END RFP
  OBS
      LAYER Metal1 ;
        RECT 1.155 0.44 1.315 0.81 ;
        RECT 1.665 0.44 1.825 2.395 ;
        RECT 2.175 0.44 2.335 0.81 ;
        RECT 2.685 0.44 2.845 2.395 ;
        RECT 3.705 0.44 3.865 0.81 ;
        RECT 4.215 0.44 4.375 2.805 ;
        RECT 4.725 0.44 4.885 0.81 ;
        RECT 5.235 0.44 5.395 2.805 ;
        RECT 6.155 0.44 6.315 0.81 ;
        RECT 7.915 0.44 8.075 0.81 ;
        RECT 9.675 0.44 9.835 0.81 ;
        RECT 1.13 0.81 1.34 1.1 ;
        RECT 2.15 0.81 2.36 1.1 ;
        RECT 3.68 0.81 3.89 1.1 ;
        RECT 4.7 0.81 4.91 1.1 ;
        RECT 6.13 0.81 6.34 1.1 ;
        RECT 7.89 0.81 8.1 1.1 ;
        RECT 9.65 0.81 9.86 1.1 ;
        RECT 1.155 1.1 1.315 1.34 ;
        RECT 2.175 1.1 2.335 1.34 ;
        RECT 3.705 1.1 3.865 1.34 ;
        RECT 4.725 1.1 4.885 1.34 ;
        RECT 6.155 1.1 6.315 1.34 ;
        RECT 7.915 1.1 8.075 1.34 ;
        RECT 9.675 1.1 9.835 1.34 ;
        RECT 6.94 1.52 7.29 1.78 ;
        RECT 8.7 1.52 9.05 1.78 ;
        RECT 1.06 2 1.41 2.26 ;
        RECT 2.08 2 2.43 2.26 ;
        RECT 3.61 2 3.96 2.26 ;
        RECT 4.63 2 4.98 2.26 ;
        RECT 1.64 2.395 1.85 2.685 ;
        RECT 2.66 2.395 2.87 2.685 ;
        RECT 1.665 2.685 1.825 3.34 ;
        RECT 2.685 2.685 2.845 3.34 ;
        RECT 4.19 2.805 4.4 3.095 ;
        RECT 5.21 2.805 5.42 3.095 ;
        RECT 4.215 3.095 4.375 3.34 ;
        RECT 5.235 3.095 5.395 3.34 ;
      LAYER Metal2 ;
        RECT 1.09 0.855 9.9 1.055 ;
        RECT 0.58 2.44 2.91 2.64 ;
        RECT 3.13 2.85 5.46 3.05 ;
  END
END mcml_buf_x2

END LIBRARY
