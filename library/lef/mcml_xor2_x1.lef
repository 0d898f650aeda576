VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_xor2_x1
  CLASS BLOCK ;
  FOREIGN mcml_xor2_x1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 20.16 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 20.16 0.22 ;
        RECT 15.83 0.22 15.99 1.34 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.91 2.44 1.07 3.56 ;
        RECT 4.03 2.44 4.19 3.56 ;
        RECT 0 3.56 20.16 4 ;
    END
  END VDD
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.4 0.44 0.56 2.85 ;
        RECT 0.375 2.85 0.585 3.14 ;
        RECT 0.4 3.14 0.56 3.34 ;
      LAYER Metal2 ;
        RECT 0.38 2.44 0.58 3.675 ;
    END
  END Z
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.015 0.44 3.225 3.34 ;
    END
  END B
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.52 0.44 3.68 2.44 ;
        RECT 3.495 2.44 3.705 2.73 ;
        RECT 3.52 2.73 3.68 3.34 ;
      LAYER Metal2 ;
        RECT 3.5 2.44 3.7 3.675 ;
    END
  END ZN
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.775 0.44 8.985 3.34 ;
    END
  END BN
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.895 0.44 12.105 3.34 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.175 0.44 17.385 3.34 ;
    END
  END AN
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 15.735 1.52 16.085 1.78 ;
      LAYER Metal2 ;
        RECT 0 1.55 20.16 1.75 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 2 1.165 2.26 ;
        RECT 3.935 2 4.285 2.26 ;
      LAYER Metal2 ;
        RECT 0 2.03 20.16 2.23 ;
    END
  END RFP
  OBS
      LAYER Metal1 ;
        RECT 0.91 0.44 1.07 0.925 ;
        RECT 1.42 0.44 1.58 2.85 ;
        RECT 1.93 0.44 2.09 0.925 ;
        RECT 2.44 0.44 2.6 2.85 ;
        RECT 4.03 0.44 4.19 0.515 ;
        RECT 4.54 0.44 4.7 2.44 ;
        RECT 5.05 0.44 5.21 0.515 ;
        RECT 5.56 0.44 5.72 2.44 ;
        RECT 6.16 0.44 6.32 2.44 ;
        RECT 6.67 0.44 6.83 0.925 ;
        RECT 7.18 0.44 7.34 2.44 ;
        RECT 7.69 0.44 7.85 0.925 ;
        RECT 8.2 0.44 8.36 2.44 ;
        RECT 9.28 0.44 9.44 2.85 ;
        RECT 9.79 0.44 9.95 0.515 ;
        RECT 10.3 0.44 10.46 2.85 ;
        RECT 10.81 0.44 10.97 0.515 ;
        RECT 11.32 0.44 11.48 2.85 ;
        RECT 12.4 0.44 12.56 0.925 ;
        RECT 12.91 0.44 13.07 0.515 ;
        RECT 13.42 0.44 13.58 0.925 ;
        RECT 13.93 0.44 14.09 0.515 ;
        RECT 14.44 0.44 14.6 0.925 ;
        RECT 14.95 0.44 15.11 0.515 ;
        RECT 16.71 0.44 16.87 0.515 ;
        RECT 17.68 0.44 17.84 0.515 ;
        RECT 18.19 0.44 18.35 0.515 ;
        RECT 18.7 0.44 18.86 0.515 ;
        RECT 19.21 0.44 19.37 0.515 ;
        RECT 19.72 0.44 19.88 0.515 ;
        RECT 4.005 0.515 4.215 0.805 ;
        RECT 5.025 0.515 5.235 0.805 ;
        RECT 9.765 0.515 9.975 0.805 ;
        RECT 10.785 0.515 10.995 0.805 ;
        RECT 12.885 0.515 13.095 0.805 ;
        RECT 13.905 0.515 14.115 0.805 ;
        RECT 14.925 0.515 15.135 0.805 ;
        RECT 16.685 0.515 16.895 0.805 ;
        RECT 17.655 0.515 17.865 0.805 ;
        RECT 18.165 0.515 18.375 0.805 ;
        RECT 18.675 0.515 18.885 0.805 ;
        RECT 19.185 0.515 19.395 0.805 ;
        RECT 19.695 0.515 19.905 0.805 ;
        RECT 4.03 0.805 4.19 1.34 ;
        RECT 5.05 0.805 5.21 1.34 ;
        RECT 9.79 0.805 9.95 1.34 ;
        RECT 10.81 0.805 10.97 1.34 ;
        RECT 12.91 0.805 13.07 1.34 ;
        RECT 13.93 0.805 14.09 1.34 ;
        RECT 14.95 0.805 15.11 1.34 ;
        RECT 16.71 0.805 16.87 1.34 ;
        RECT 17.68 0.805 17.84 1.34 ;
        RECT 18.19 0.805 18.35 1.34 ;
        RECT 18.7 0.805 18.86 1.34 ;
        RECT 19.21 0.805 19.37 1.34 ;
        RECT 19.72 0.805 19.88 1.34 ;
        RECT 0.885 0.925 1.095 1.215 ;
        RECT 1.905 0.925 2.115 1.215 ;
        RECT 6.645 0.925 6.855 1.215 ;
        RECT 7.665 0.925 7.875 1.215 ;
        RECT 12.375 0.925 12.585 1.215 ;
        RECT 13.395 0.925 13.605 1.215 ;
        RECT 14.415 0.925 14.625 1.215 ;
        RECT 0.91 1.215 1.07 1.34 ;
        RECT 1.93 1.215 2.09 1.34 ;
        RECT 6.67 1.215 6.83 1.34 ;
        RECT 7.69 1.215 7.85 1.34 ;
        RECT 12.4 1.215 12.56 1.34 ;
        RECT 13.42 1.215 13.58 1.34 ;
        RECT 14.44 1.215 14.6 1.34 ;
        RECT 4.515 2.44 4.725 2.73 ;
        RECT 5.535 2.44 5.745 2.73 ;
        RECT 6.135 2.44 6.345 2.73 ;
        RECT 7.155 2.44 7.365 2.73 ;
        RECT 8.175 2.44 8.385 2.73 ;
        RECT 4.54 2.73 4.7 3.34 ;
        RECT 5.56 2.73 5.72 3.34 ;
        RECT 6.16 2.73 6.32 3.34 ;
        RECT 7.18 2.73 7.34 3.34 ;
        RECT 8.2 2.73 8.36 3.34 ;
        RECT 1.395 2.85 1.605 3.14 ;
        RECT 2.415 2.85 2.625 3.14 ;
        RECT 9.255 2.85 9.465 3.14 ;
        RECT 10.275 2.85 10.485 3.14 ;
        RECT 11.295 2.85 11.505 3.14 ;
        RECT 1.42 3.14 1.58 3.34 ;
        RECT 2.44 3.14 2.6 3.34 ;
        RECT 9.28 3.14 9.44 3.34 ;
        RECT 10.3 3.14 10.46 3.34 ;
        RECT 11.32 3.14 11.48 3.34 ;
      LAYER Metal2 ;
        RECT 0.89 0.105 1.09 1.34 ;
        RECT 1.91 0.105 2.11 1.34 ;
        RECT 4.01 0.105 4.21 1.34 ;
        RECT 5.03 0.105 5.23 1.34 ;
        RECT 6.65 0.105 6.85 1.34 ;
        RECT 7.67 0.105 7.87 1.34 ;
        RECT 9.77 0.105 9.97 1.34 ;
        RECT 10.79 0.105 10.99 1.34 ;
        RECT 12.38 0.105 12.58 1.34 ;
        RECT 12.89 0.105 13.09 1.34 ;
        RECT 13.4 0.105 13.6 1.34 ;
        RECT 13.91 0.105 14.11 1.34 ;
        RECT 14.42 0.105 14.62 1.34 ;
        RECT 14.93 0.105 15.13 1.34 ;
        RECT 16.69 0.105 16.89 1.34 ;
        RECT 17.66 0.105 17.86 1.34 ;
        RECT 18.17 0.105 18.37 1.34 ;
        RECT 18.68 0.105 18.88 1.34 ;
        RECT 19.19 0.105 19.39 1.34 ;
        RECT 19.7 0.105 19.9 1.34 ;
        RECT 1.4 2.44 1.6 3.675 ;
        RECT 2.42 2.44 2.62 3.675 ;
        RECT 4.52 2.44 4.72 3.675 ;
        RECT 5.54 2.44 5.74 3.675 ;
        RECT 6.14 2.44 6.34 3.675 ;
        RECT 7.16 2.44 7.36 3.675 ;
        RECT 8.18 2.44 8.38 3.675 ;
        RECT 9.26 2.44 9.46 3.675 ;
        RECT 10.28 2.44 10.48 3.675 ;
        RECT 11.3 2.44 11.5 3.675 ;
      LAYER Metal3 ;
        RECT 3.965 0.15 19.945 0.35 ;
        RECT 0.845 0.56 14.665 0.76 ;
        RECT 12.845 0.97 19.435 1.17 ;
        RECT 0.335 2.485 11.545 2.685 ;
        RECT 3.455 2.895 8.425 3.095 ;
      LAYER Via1 ;
        RECT 4.015 0.565 4.205 0.755 ;
        RECT 5.035 0.565 5.225 0.755 ;
        RECT 9.775 0.565 9.965 0.755 ;
        RECT 10.795 0.565 10.985 0.755 ;
        RECT 12.895 0.565 13.085 0.755 ;
        RECT 13.915 0.565 14.105 0.755 ;
        RECT 14.935 0.565 15.125 0.755 ;
        RECT 16.695 0.565 16.885 0.755 ;
        RECT 17.665 0.565 17.855 0.755 ;
        RECT 18.175 0.565 18.365 0.755 ;
        RECT 18.685 0.565 18.875 0.755 ;
        RECT 19.195 0.565 19.385 0.755 ;
        RECT 19.705 0.565 19.895 0.755 ;
        RECT 0.895 0.975 1.085 1.165 ;
        RECT 1.915 0.975 2.105 1.165 ;
        RECT 6.655 0.975 6.845 1.165 ;
        RECT 7.675 0.975 7.865 1.165 ;
        RECT 12.385 0.975 12.575 1.165 ;
        RECT 13.405 0.975 13.595 1.165 ;
        RECT 14.425 0.975 14.615 1.165 ;
        RECT 15.815 1.555 16.005 1.745 ;
        RECT 0.895 2.035 1.085 2.225 ;
        RECT 4.015 2.035 4.205 2.225 ;
        RECT 3.505 2.49 3.695 2.68 ;
        RECT 4.525 2.49 4.715 2.68 ;
        RECT 5.545 2.49 5.735 2.68 ;
        RECT 6.145 2.49 6.335 2.68 ;
        RECT 7.165 2.49 7.355 2.68 ;
        RECT 8.185 2.49 8.375 2.68 ;
        RECT 0.385 2.9 0.575 3.09 ;
        RECT 1.405 2.9 1.595 3.09 ;
        RECT 2.425 2.9 2.615 3.09 ;
        RECT 9.265 2.9 9.455 3.09 ;
        RECT 10.285 2.9 10.475 3.09 ;
        RECT 11.305 2.9 11.495 3.09 ;
      LAYER Via2 ;
        RECT 4.015 0.155 4.205 0.345 ;
        RECT 5.035 0.155 5.225 0.345 ;
        RECT 9.775 0.155 9.965 0.345 ;
        RECT 10.795 0.155 10.985 0.345 ;
        RECT 17.665 0.155 17.855 0.345 ;
        RECT 18.685 0.155 18.875 0.345 ;
        RECT 19.705 0.155 19.895 0.345 ;
        RECT 0.895 0.565 1.085 0.755 ;
        RECT 1.915 0.565 2.105 0.755 ;
        RECT 6.655 0.565 6.845 0.755 ;
        RECT 7.675 0.565 7.865 0.755 ;
        RECT 12.385 0.565 12.575 0.755 ;
        RECT 13.405 0.565 13.595 0.755 ;
        RECT 14.425 0.565 14.615 0.755 ;
        RECT 12.895 0.975 13.085 1.165 ;
        RECT 13.915 0.975 14.105 1.165 ;
        RECT 14.935 0.975 15.125 1.165 ;
        RECT 16.695 0.975 16.885 1.165 ;
        RECT 18.175 0.975 18.365 1.165 ;
        RECT 19.195 0.975 19.385 1.165 ;
        RECT 0.385 2.49 0.575 2.68 ;
        RECT 1.405 2.49 1.595 2.68 ;
        RECT 2.425 2.49 2.615 2.68 ;
        RECT 9.265 2.49 9.455 2.68 ;
        RECT 10.285 2.49 10.475 2.68 ;
        RECT 11.305 2.49 11.495 2.68 ;
        RECT 3.505 2.9 3.695 3.09 ;
        RECT 4.525 2.9 4.715 3.09 ;
        RECT 5.545 2.9 5.735 3.09 ;
        RECT 6.145 2.9 6.335 3.09 ;
        RECT 7.165 2.9 7.355 3.09 ;
        RECT 8.185 2.9 8.375 3.09 ;
  END
END mcml_xor2_x1

END LIBRARY
