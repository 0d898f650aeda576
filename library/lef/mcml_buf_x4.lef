VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_buf_x4
  CLASS BLOCK ;
  FOREIGN mcml_buf_x4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 18.24 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 18.24 0.22 ;
        RECT 11.27 0.22 11.43 1.34 ;
        RECT 13.03 0.22 13.19 1.34 ;
        RECT 14.79 0.22 14.95 1.34 ;
        RECT 16.55 0.22 16.71 1.34 ;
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
        RECT 3.19 2.44 3.35 3.56 ;
        RECT 4.21 2.44 4.37 3.56 ;
        RECT 5.95 2.44 6.11 3.56 ;
        RECT 6.97 2.44 7.13 3.56 ;
        RECT 7.99 2.44 8.15 3.56 ;
        RECT 9.01 2.44 9.17 3.56 ;
        RECT 0 3.56 18.24 4 ;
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
        RECT 3.7 0.44 3.86 2.395 ;
        RECT 4.72 0.44 4.88 2.395 ;
        RECT 0.615 2.395 0.825 2.685 ;
        RECT 1.635 2.395 1.845 2.685 ;
        RECT 2.655 2.395 2.865 2.685 ;
        RECT 3.675 2.395 3.885 2.685 ;
        RECT 4.695 2.395 4.905 2.685 ;
        RECT 0.64 2.685 0.8 3.34 ;
        RECT 1.66 2.685 1.82 3.34 ;
        RECT 2.68 2.685 2.84 3.34 ;
        RECT 3.7 2.685 3.86 3.34 ;
        RECT 4.72 2.685 4.88 3.34 ;
      LAYER Metal2 ;
        RECT 0.575 2.44 4.945 2.64 ;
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
        RECT 5.44 0.44 5.6 2.805 ;
        RECT 6.46 0.44 6.62 2.805 ;
        RECT 7.48 0.44 7.64 2.805 ;
        RECT 8.5 0.44 8.66 2.805 ;
        RECT 9.52 0.44 9.68 2.805 ;
        RECT 5.415 2.805 5.625 3.095 ;
        RECT 6.435 2.805 6.645 3.095 ;
        RECT 7.455 2.805 7.665 3.095 ;
        RECT 8.475 2.805 8.685 3.095 ;
        RECT 9.495 2.805 9.705 3.095 ;
        RECT 5.44 3.095 5.6 3.34 ;
        RECT 6.46 3.095 6.62 3.34 ;
        RECT 7.48 3.095 7.64 3.34 ;
        RECT 8.5 3.095 8.66 3.34 ;
        RECT 9.52 3.095 9.68 3.34 ;
      LAYER Metal2 ;
        RECT 5.375 2.85 9.745 3.05 ;
    END
  END Z
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.975 0.44 10.185 3.34 ;
    END
  END AN
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 11.175 1.52 11.525 1.78 ;
        RECT 12.935 1.52 13.285 1.78 ;
        RECT 14.695 1.52 15.045 1.78 ;
        RECT 16.455 1.52 16.805 1.78 ;
      LAYER Metal2 ;
        RECT 0 1.55 18.24 1.75 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 2 1.405 2.26 ;
        RECT 2.075 2 2.425 2.26 ;
        RECT 3.095 2 3.445 2.26 ;
        RECT 4.115 2 4.465 2.26 ;
        RECT 5.855 2 6.205 2.26 ;
        RECT 6.875 2 7.225 2.26 ;
        RECT 7.895 2 8.245 2.26 ;
        RECT 8.915 2 9.265 2.26 ;
      LAYER Metal2 ;
        RECT 0 2.03 18.24 2.23 ;
    END
  END RFP
  OBS
      LAYER Metal1 ;
        RECT 1.15 0.44 1.31 0.81 ;
        RECT 2.17 0.44 2.33 0.81 ;
        RECT 3.19 0.44 3.35 0.81 ;
        RECT 4.21 0.44 4.37 0.81 ;
        RECT 5.95 0.44 6.11 0.81 ;
        RECT 6.97 0.44 7.13 0.81 ;
        RECT 7.99 0.44 8.15 0.81 ;
        RECT 9.01 0.44 9.17 0.81 ;
        RECT 10.39 0.44 10.55 0.81 ;
        RECT 12.15 0.44 12.31 0.81 ;
        RECT 13.91 0.44 14.07 0.81 ;
        RECT 15.67 0.44 15.83 0.81 ;
        RECT 17.43 0.44 17.59 0.81 ;
        RECT 1.125 0.81 1.335 1.1 ;
        RECT 2.145 0.81 2.355 1.1 ;
        RECT 3.165 0.81 3.375 1.1 ;
        RECT 4.185 0.81 4.395 1.1 ;
        RECT 5.925 0.81 6.135 1.1 ;
        RECT 6.945 0.81 7.155 1.1 ;
        RECT 7.965 0.81 8.175 1.1 ;
        RECT 8.985 0.81 9.195 1.1 ;
        RECT 10.365 0.81 10.575 1.1 ;
        RECT 12.125 0.81 12.335 1.1 ;
        RECT 13.885 0.81 14.095 1.1 ;
        RECT 15.645 0.81 15.855 1.1 ;
        RECT 17.405 0.81 17.615 1.1 ;
        RECT 1.15 1.1 1.31 1.34 ;
        RECT 2.17 1.1 2.33 1.34 ;
        RECT 3.19 1.1 3.35 1.34 ;
        RECT 4.21 1.1 4.37 1.34 ;
        RECT 5.95 1.1 6.11 1.34 ;
        RECT 6.97 1.1 7.13 1.34 ;
        RECT 7.99 1.1 8.15 1.34 ;
        RECT 9.01 1.1 9.17 1.34 ;
        RECT 10.39 1.1 10.55 1.34 ;
        RECT 12.15 1.1 12.31 1.34 ;
        RECT 13.91 1.1 14.07 1.34 ;
        RECT 15.67 1.1 15.83 1.34 ;
        RECT 17.43 1.1 17.59 1.34 ;
      LAYER Metal2 ;
        RECT 1.085 0.855 17.655 1.055 ;
      LAYER Via1 ;
        RECT 1.135 0.86 1.325 1.05 ;
        RECT 2.155 0.86 2.345 1.05 ;
        RECT 3.175 0.86 3.365 1.05 ;
        RECT 4.195 0.86 4.385 1.05 ;
        RECT 5.935 0.86 6.125 1.05 ;
        RECT 6.955 0.86 7.145 1.05 ;
        RECT 7.975 0.86 8.165 1.05 ;
        RECT 8.995 0.86 9.185 1.05 ;
        RECT 10.375 0.86 10.565 1.05 ;
        RECT 12.135 0.86 12.325 1.05 ;
        RECT 13.895 0.86 14.085 1.05 ;
        RECT 15.655 0.86 15.845 1.05 ;
        RECT 17.415 0.86 17.605 1.05 ;
        RECT 11.255 1.555 11.445 1.745 ;
        RECT 13.015 1.555 13.205 1.745 ;
        RECT 14.775 1.555 14.965 1.745 ;
        RECT 16.535 1.555 16.725 1.745 ;
        RECT 1.135 2.035 1.325 2.225 ;
        RECT 2.155 2.035 2.345 2.225 ;
        RECT 3.175 2.035 3.365 2.225 ;
        RECT 4.195 2.035 4.385 2.225 ;
        RECT 5.935 2.035 6.125 2.225 ;
        RECT 6.955 2.035 7.145 2.225 ;
        RECT 7.975 2.035 8.165 2.225 ;
        RECT 8.995 2.035 9.185 2.225 ;
        RECT 0.625 2.445 0.815 2.635 ;
        RECT 1.645 2.445 1.835 2.635 ;
        RECT 2.665 2.445 2.855 2.635 ;
        RECT 3.685 2.445 3.875 2.635 ;
        RECT 4.705 2.445 4.895 2.635 ;
        RECT 5.425 2.855 5.615 3.045 ;
        RECT 6.445 2.855 6.635 3.045 ;
        RECT 7.465 2.855 7.655 3.045 ;
        RECT 8.485 2.855 8.675 3.045 ;
        RECT 9.505 2.855 9.695 3.045 ;
  END
END mcml_buf_x4

END LIBRARY
