VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_and2_x2
  CLASS BLOCK ;
  FOREIGN mcml_and2_x2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 24.96 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 24.96 0.22 ;
        RECT 16.43 0.22 16.59 1.34 ;
        RECT 18.19 0.22 18.35 1.34 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.39 2.44 1.55 3.56 ;
        RECT 2.41 2.44 2.57 3.56 ;
        RECT 6.43 2.44 6.59 3.56 ;
        RECT 7.45 2.44 7.61 3.56 ;
        RECT 0 3.56 24.96 4 ;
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
        RECT 5.92 0.44 6.08 2.85 ;
        RECT 5.895 2.85 6.105 3.14 ;
        RECT 5.92 3.14 6.08 3.34 ;
      LAYER Metal2 ;
        RECT 5.9 2.44 6.1 3.675 ;
    END
  END Z
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.415 0.44 5.625 3.34 ;
    END
  END BN
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.455 0.44 10.665 3.34 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.575 0.44 19.785 3.34 ;
    END
  END AN
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 16.335 1.52 16.685 1.78 ;
        RECT 18.095 1.52 18.445 1.78 ;
      LAYER Metal2 ;
        RECT 0 1.55 24.96 1.75 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 2 1.645 2.26 ;
        RECT 2.315 2 2.665 2.26 ;
        RECT 6.335 2 6.685 2.26 ;
        RECT 7.355 2 7.705 2.26 ;
      LAYER Metal2 ;
        RECT 0 2.03 24.96 2.23 ;
    END
  END RFP
  OBS
      LAYER Metal1 ;
        RECT 1.39 0.44 1.55 0.515 ;
        RECT 1.9 0.44 2.06 2.85 ;
        RECT 2.41 0.44 2.57 0.515 ;
        RECT 2.92 0.44 3.08 2.85 ;
        RECT 3.43 0.44 3.59 0.515 ;
        RECT 3.94 0.44 4.1 2.85 ;
        RECT 4.45 0.44 4.61 0.515 ;
        RECT 4.96 0.44 5.12 2.85 ;
        RECT 6.43 0.44 6.59 0.515 ;
        RECT 6.94 0.44 7.1 2.85 ;
        RECT 7.45 0.44 7.61 0.515 ;
        RECT 7.96 0.44 8.12 2.85 ;
        RECT 8.47 0.44 8.63 0.515 ;
        RECT 8.98 0.44 9.14 2.85 ;
        RECT 9.49 0.44 9.65 0.515 ;
        RECT 10 0.44 10.16 2.85 ;
        RECT 10.96 0.44 11.12 0.515 ;
        RECT 11.47 0.44 11.63 0.925 ;
        RECT 11.98 0.44 12.14 0.515 ;
        RECT 12.49 0.44 12.65 0.925 ;
        RECT 13 0.44 13.16 0.515 ;
        RECT 13.51 0.44 13.67 0.925 ;
        RECT 14.02 0.44 14.18 0.515 ;
        RECT 14.53 0.44 14.69 0.925 ;
        RECT 15.04 0.44 15.2 0.515 ;
        RECT 15.55 0.44 15.71 0.925 ;
        RECT 17.31 0.44 17.47 0.925 ;
        RECT 19.07 0.44 19.23 0.925 ;
        RECT 20.08 0.44 20.24 2.85 ;
        RECT 20.59 0.44 20.75 0.925 ;
        RECT 21.1 0.44 21.26 2.85 ;
        RECT 21.61 0.44 21.77 0.925 ;
        RECT 22.12 0.44 22.28 2.85 ;
        RECT 22.63 0.44 22.79 0.925 ;
        RECT 23.14 0.44 23.3 2.85 ;
        RECT 23.65 0.44 23.81 0.925 ;
        RECT 24.16 0.44 24.32 2.85 ;
        RECT 1.365 0.515 1.575 0.805 ;
        RECT 2.385 0.515 2.595 0.805 ;
        RECT 3.405 0.515 3.615 0.805 ;
        RECT 4.425 0.515 4.635 0.805 ;
        RECT 6.405 0.515 6.615 0.805 ;
        RECT 7.425 0.515 7.635 0.805 ;
        RECT 8.445 0.515 8.655 0.805 ;
        RECT 9.465 0.515 9.675 0.805 ;
        RECT 10.935 0.515 11.145 0.805 ;
        RECT 11.955 0.515 12.165 0.805 ;
        RECT 12.975 0.515 13.185 0.805 ;
        RECT 13.995 0.515 14.205 0.805 ;
        RECT 15.015 0.515 15.225 0.805 ;
        RECT 1.39 0.805 1.55 1.34 ;
        RECT 2.41 0.805 2.57 1.34 ;
        RECT 3.43 0.805 3.59 1.34 ;
        RECT 4.45 0.805 4.61 1.34 ;
        RECT 6.43 0.805 6.59 1.34 ;
        RECT 7.45 0.805 7.61 1.34 ;
        RECT 8.47 0.805 8.63 1.34 ;
        RECT 9.49 0.805 9.65 1.34 ;
        RECT 10.96 0.805 11.12 1.34 ;
        RECT 11.98 0.805 12.14 1.34 ;
        RECT 13 0.805 13.16 1.34 ;
        RECT 14.02 0.805 14.18 1.34 ;
        RECT 15.04 0.805 15.2 1.34 ;
        RECT 11.445 0.925 11.655 1.215 ;
        RECT 12.465 0.925 12.675 1.215 ;
        RECT 13.485 0.925 13.695 1.215 ;
        RECT 14.505 0.925 14.715 1.215 ;
        RECT 15.525 0.925 15.735 1.215 ;
        RECT 17.285 0.925 17.495 1.215 ;
        RECT 19.045 0.925 19.255 1.215 ;
        RECT 20.565 0.925 20.775 1.215 ;
        RECT 21.585 0.925 21.795 1.215 ;
        RECT 22.605 0.925 22.815 1.215 ;
        RECT 23.625 0.925 23.835 1.215 ;
        RECT 11.47 1.215 11.63 1.34 ;
        RECT 12.49 1.215 12.65 1.34 ;
        RECT 13.51 1.215 13.67 1.34 ;
        RECT 14.53 1.215 14.69 1.34 ;
        RECT 15.55 1.215 15.71 1.34 ;
        RECT 17.31 1.215 17.47 1.34 ;
        RECT 19.07 1.215 19.23 1.34 ;
        RECT 20.59 1.215 20.75 1.34 ;
        RECT 21.61 1.215 21.77 1.34 ;
        RECT 22.63 1.215 22.79 1.34 ;
        RECT 23.65 1.215 23.81 1.34 ;
        RECT 1.875 2.85 2.085 3.14 ;
        RECT 2.895 2.85 3.105 3.14 ;
        RECT 3.915 2.85 4.125 3.14 ;
        RECT 4.935 2.85 5.145 3.14 ;
        RECT 6.915 2.85 7.125 3.14 ;
        RECT 7.935 2.85 8.145 3.14 ;
        RECT 8.955 2.85 9.165 3.14 ;
        RECT 9.975 2.85 10.185 3.14 ;
        RECT 20.055 2.85 20.265 3.14 ;
        RECT 21.075 2.85 21.285 3.14 ;
        RECT 22.095 2.85 22.305 3.14 ;
        RECT 23.115 2.85 23.325 3.14 ;
        RECT 24.135 2.85 24.345 3.14 ;
        RECT 1.9 3.14 2.06 3.34 ;
        RECT 2.92 3.14 3.08 3.34 ;
        RECT 3.94 3.14 4.1 3.34 ;
        RECT 4.96 3.14 5.12 3.34 ;
        RECT 6.94 3.14 7.1 3.34 ;
        RECT 7.96 3.14 8.12 3.34 ;
        RECT 8.98 3.14 9.14 3.34 ;
        RECT 10 3.14 10.16 3.34 ;
        RECT 20.08 3.14 20.24 3.34 ;
        RECT 21.1 3.14 21.26 3.34 ;
        RECT 22.12 3.14 22.28 3.34 ;
        RECT 23.14 3.14 23.3 3.34 ;
        RECT 24.16 3.14 24.32 3.34 ;
      LAYER Metal2 ;
        RECT 1.37 0.105 1.57 1.34 ;
        RECT 2.39 0.105 2.59 1.34 ;
        RECT 3.41 0.105 3.61 1.34 ;
        RECT 4.43 0.105 4.63 1.34 ;
        RECT 6.41 0.105 6.61 1.34 ;
        RECT 7.43 0.105 7.63 1.34 ;
        RECT 8.45 0.105 8.65 1.34 ;
        RECT 9.47 0.105 9.67 1.34 ;
        RECT 10.94 0.105 11.14 1.34 ;
        RECT 11.45 0.105 11.65 1.34 ;
        RECT 11.96 0.105 12.16 1.34 ;
        RECT 12.47 0.105 12.67 1.34 ;
        RECT 12.98 0.105 13.18 1.34 ;
        RECT 13.49 0.105 13.69 1.34 ;
        RECT 14 0.105 14.2 1.34 ;
        RECT 14.51 0.105 14.71 1.34 ;
        RECT 15.02 0.105 15.22 1.34 ;
        RECT 15.53 0.105 15.73 1.34 ;
        RECT 17.29 0.105 17.49 1.34 ;
        RECT 19.05 0.105 19.25 1.34 ;
        RECT 20.57 0.105 20.77 1.34 ;
        RECT 21.59 0.105 21.79 1.34 ;
        RECT 22.61 0.105 22.81 1.34 ;
        RECT 23.63 0.105 23.83 1.34 ;
        RECT 1.88 2.44 2.08 3.675 ;
        RECT 2.9 2.44 3.1 3.675 ;
        RECT 3.92 2.44 4.12 3.675 ;
        RECT 4.94 2.44 5.14 3.675 ;
        RECT 6.92 2.44 7.12 3.675 ;
        RECT 7.94 2.44 8.14 3.675 ;
        RECT 8.96 2.44 9.16 3.675 ;
        RECT 9.98 2.44 10.18 3.675 ;
        RECT 20.06 2.44 20.26 3.675 ;
        RECT 21.08 2.44 21.28 3.675 ;
        RECT 22.1 2.44 22.3 3.675 ;
        RECT 23.12 2.44 23.32 3.675 ;
        RECT 24.14 2.44 24.34 3.675 ;
      LAYER Metal3 ;
        RECT 1.325 0.15 15.265 0.35 ;
        RECT 11.405 0.56 23.875 0.76 ;
        RECT 0.815 2.485 5.185 2.685 ;
        RECT 5.855 2.485 24.385 2.685 ;
      LAYER Via1 ;
        RECT 1.375 0.565 1.565 0.755 ;
        RECT 2.395 0.565 2.585 0.755 ;
        RECT 3.415 0.565 3.605 0.755 ;
        RECT 4.435 0.565 4.625 0.755 ;
        RECT 6.415 0.565 6.605 0.755 ;
        RECT 7.435 0.565 7.625 0.755 ;
        RECT 8.455 0.565 8.645 0.755 ;
        RECT 9.475 0.565 9.665 0.755 ;
        RECT 10.945 0.565 11.135 0.755 ;
        RECT 11.965 0.565 12.155 0.755 ;
        RECT 12.985 0.565 13.175 0.755 ;
        RECT 14.005 0.565 14.195 0.755 ;
        RECT 15.025 0.565 15.215 0.755 ;
        RECT 11.455 0.975 11.645 1.165 ;
        RECT 12.475 0.975 12.665 1.165 ;
        RECT 13.495 0.975 13.685 1.165 ;
        RECT 14.515 0.975 14.705 1.165 ;
        RECT 15.535 0.975 15.725 1.165 ;
        RECT 17.295 0.975 17.485 1.165 ;
        RECT 19.055 0.975 19.245 1.165 ;
        RECT 20.575 0.975 20.765 1.165 ;
        RECT 21.595 0.975 21.785 1.165 ;
        RECT 22.615 0.975 22.805 1.165 ;
        RECT 23.635 0.975 23.825 1.165 ;
        RECT 16.415 1.555 16.605 1.745 ;
        RECT 18.175 1.555 18.365 1.745 ;
        RECT 1.375 2.035 1.565 2.225 ;
        RECT 2.395 2.035 2.585 2.225 ;
        RECT 6.415 2.035 6.605 2.225 ;
        RECT 7.435 2.035 7.625 2.225 ;
        RECT 0.865 2.9 1.055 3.09 ;
        RECT 1.885 2.9 2.075 3.09 ;
        RECT 2.905 2.9 3.095 3.09 ;
        RECT 3.925 2.9 4.115 3.09 ;
        RECT 4.945 2.9 5.135 3.09 ;
        RECT 5.905 2.9 6.095 3.09 ;
        RECT 6.925 2.9 7.115 3.09 ;
        RECT 7.945 2.9 8.135 3.09 ;
        RECT 8.965 2.9 9.155 3.09 ;
        RECT 9.985 2.9 10.175 3.09 ;
        RECT 20.065 2.9 20.255 3.09 ;
        RECT 21.085 2.9 21.275 3.09 ;
        RECT 22.105 2.9 22.295 3.09 ;
        RECT 23.125 2.9 23.315 3.09 ;
        RECT 24.145 2.9 24.335 3.09 ;
      LAYER Via2 ;
        RECT 1.375 0.155 1.565 0.345 ;
        RECT 2.395 0.155 2.585 0.345 ;
        RECT 3.415 0.155 3.605 0.345 ;
        RECT 4.435 0.155 4.625 0.345 ;
        RECT 6.415 0.155 6.605 0.345 ;
        RECT 7.435 0.155 7.625 0.345 ;
        RECT 8.455 0.155 8.645 0.345 ;
        RECT 9.475 0.155 9.665 0.345 ;
        RECT 10.945 0.155 11.135 0.345 ;
        RECT 11.965 0.155 12.155 0.345 ;
        RECT 12.985 0.155 13.175 0.345 ;
        RECT 14.005 0.155 14.195 0.345 ;
        RECT 15.025 0.155 15.215 0.345 ;
        RECT 11.455 0.565 11.645 0.755 ;
        RECT 12.475 0.565 12.665 0.755 ;
        RECT 13.495 0.565 13.685 0.755 ;
        RECT 14.515 0.565 14.705 0.755 ;
        RECT 15.535 0.565 15.725 0.755 ;
        RECT 17.295 0.565 17.485 0.755 ;
        RECT 19.055 0.565 19.245 0.755 ;
        RECT 20.575 0.565 20.765 0.755 ;
        RECT 21.595 0.565 21.785 0.755 ;
        RECT 22.615 0.565 22.805 0.755 ;
        RECT 23.635 0.565 23.825 0.755 ;
        RECT 0.865 2.49 1.055 2.68 ;
        RECT 1.885 2.49 2.075 2.68 ;
        RECT 2.905 2.49 3.095 2.68 ;
        RECT 3.925 2.49 4.115 2.68 ;
        RECT 4.945 2.49 5.135 2.68 ;
        RECT 5.905 2.49 6.095 2.68 ;
        RECT 6.925 2.49 7.115 2.68 ;
        RECT 7.945 2.49 8.135 2.68 ;
        RECT 8.965 2.49 9.155 2.68 ;
        RECT 9.985 2.49 10.175 2.68 ;
        RECT 20.065 2.49 20.255 2.68 ;
        RECT 21.085 2.49 21.275 2.68 ;
        RECT 22.105 2.49 22.295 2.68 ;
        RECT 23.125 2.49 23.315 2.68 ;
        RECT 24.145 2.49 24.335 2.68 ;
  END
END mcml_and2_x2

END LIBRARY
