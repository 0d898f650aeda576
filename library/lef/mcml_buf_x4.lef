VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_buf_x4
  CLASS BLOCK ;
  FOREIGN mcml_buf_x4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 17.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 17.76 0.22 ;
        RECT 11.115 0.22 11.275 1.34 ;
        RECT 12.875 0.22 13.035 1.34 ;
        RECT 14.635 0.22 14.795 1.34 ;
        RECT 16.395 0.22 16.555 1.34 ;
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
        RECT 3.195 2.44 3.355 3.56 ;
        RECT 4.215 2.44 4.375 3.56 ;
        RECT 5.745 2.44 5.905 3.56 ;
        RECT 6.765 2.44 6.925 3.56 ;
        RECT 7.785 2.44 7.945 3.56 ;
        RECT 8.805 2.44 8.965 3.56 ;
        RECT 0 3.56 17.76 4 ;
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
        RECT 5.235 0.44 5.395 2.805 ;
        RECT 5.21 2.805 5.42 3.095 ;
        RECT 5.235 3.095 5.395 3.34 ;
    END
  END Z
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.75 0.44 9.96 1.52 ;
        RECT 9.68 1.52 10.03 1.78 ;
        RECT 9.75 1.78 9.96 3.34 ;
    END
  END AN
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0 1.55 17.76 1.75 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal2 ;
        RECT 0 2.03 17.76 2.23 ;
    END
  END RFP
  OBS
      LAYER Metal1 ;
        RECT 1.155 0.44 1.315 0.81 ;
        RECT 1.665 0.44 1.825 2.395 ;
        RECT 2.175 0.44 2.335 0.81 ;
        RECT 2.685 0.44 2.845 2.395 ;
        RECT 3.195 0.44 3.355 0.81 ;
        RECT 3.705 0.44 3.865 2.395 ;
        RECT 4.215 0.44 4.375 0.81 ;
        RECT 4.725 0.44 4.885 2.395 ;
        RECT 5.745 0.44 5.905 0.81 ;
        RECT 6.255 0.44 6.415 2.805 ;
        RECT 6.765 0.44 6.925 0.81 ;
        RECT 7.275 0.44 7.435 2.805 ;
        RECT 7.785 0.44 7.945 0.81 ;
        RECT 8.295 0.44 8.455 2.805 ;
        RECT 8.805 0.44 8.965 0.81 ;
        RECT 9.315 0.44 9.475 2.805 ;
        RECT 10.235 0.44 10.395 0.81 ;
        RECT 11.995 0.44 12.155 0.81 ;
        RECT 13.755 0.44 13.915 0.81 ;
        RECT 15.515 0.44 15.675 0.81 ;
        RECT 17.275 0.44 17.435 0.81 ;
        RECT 1.13 0.81 1.34 1.1 ;
        RECT 2.15 0.81 2.36 1.1 ;
        RECT 3.17 0.81 3.38 1.1 ;
        RECT 4.19 0.81 4.4 1.1 ;
        RECT 5.72 0.81 5.93 1.1 ;
        RECT 6.74 0.81 6.95 1.1 ;
        RECT 7.76 0.81 7.97 1.1 ;
        RECT 8.78 0.81 8.99 1.1 ;
        RECT 10.21 0.81 10.42 1.1 ;
        RECT 11.97 0.81 12.18 1.1 ;
        RECT 13.73 0.81 13.94 1.1 ;
        RECT 15.49 0.81 15.7 1.1 ;
        RECT 17.25 0.81 17.46 1.1 ;
        RECT 1.155 1.1 1.315 1.34 ;
        RECT 2.175 1.1 2.335 1.34 ;
        RECT 3.195 1.1 3.355 1.34 ;
        RECT 4.215 1.1 4.375 1.34 ;
        RECT 5.745 1.1 5.905 1.34 ;
        RECT 6.765 1.1 6.925 1.34 ;
        RECT 7.785 1.1 7.945 1.34 ;
        RECT 8.805 1.1 8.965 1.34 ;
        RECT 10.235 1.1 10.395 1.34 ;
        RECT 11.995 1.1 12.155 1.34 ;
        RECT 13.755 1.1 13.915 1.34 ;
        RECT 15.515 1.1 15.675 1.34 ;
        RECT 17.275 1.1 17.435 1.34 ;
        RECT 11.02 1.52 11.37 1.78 ;
        RECT 12.78 1.52 13.13 1.78 ;
        RECT 14.54 1.52 14.89 1.78 ;
        RECT 16.3 1.52 16.65 1.78 ;
        RECT 1.06 2 1.41 2.26 ;
        RECT 2.08 2 2.43 2.26 ;
        RECT 3.1 2 3.45 2.26 ;
        RECT 4.12 2 4.47 2.26 ;
        RECT 5.65 2 6 2.26 ;
        RECT 6.67 2 7.02 2.26 ;
        RECT 7.69 2 8.04 2.26 ;
        RECT 8.71 2 9.06 2.26 ;
        RECT 1.64 2.395 1.85 2.685 ;
        RECT 2.66 2.395 2.87 2.685 ;
        RECT 3.68 2.395 3.89 2.685 ;
        RECT 4.7 2.395 4.91 2.685 ;
        RECT 1.665 2.685 1.825 3.34 ;
        RECT 2.685 2.685 2.845 3.34 ;
        RECT 3.705 2.685 3.865 3.34 ;
        RECT 4.725 2.685 4.885 3.34 ;
        RECT 6.23 2.805 6.44 3.095 ;
        RECT 7.25 2.805 7.46 3.095 ;
        RECT 8.27 2.805 8.48 3.095 ;
        RECT 9.29 2.805 9.5 3.095 ;
        RECT 6.255 3.095 6.415 3.34 ;
        RECT 7.275 3.095 7.435 3.34 ;
        RECT 8.295 3.095 8.455 3.34 ;
        RECT 9.315 3.095 9.475 3.34 ;
      LAYER Metal2 ;
        RECT 1.09 0.855 17.5 1.055 ;
        RECT 0.58 2.44 4.95 2.64 ;
        RECT 5.17 2.85 9.54 3.05 ;
  END
END mcml_buf_x4

END LIBRARY
