VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_and2_x4
  CLASS BLOCK ;
  FOREIGN mcml_and2_x4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 44.64 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 44.64 0.22 ;
        RECT 28.67 0.22 28.83 1.34 ;
        RECT 30.43 0.22 30.59 1.34 ;
        RECT 32.19 0.22 32.35 1.34 ;
        RECT 33.95 0.22 34.11 1.34 ;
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
        RECT 3.43 2.44 3.59 3.56 ;
        RECT 4.45 2.44 4.61 3.56 ;
        RECT 10.51 2.44 10.67 3.56 ;
        RECT 11.53 2.44 11.69 3.56 ;
        RECT 12.55 2.44 12.71 3.56 ;
        RECT 13.57 2.44 13.73 3.56 ;
        RECT 0 3.56 44.64 4 ;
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
        RECT 10 0.44 10.16 2.85 ;
        RECT 9.975 2.85 10.185 3.14 ;
        RECT 10 3.14 10.16 3.34 ;
      LAYER Metal2 ;
        RECT 9.98 2.44 10.18 3.675 ;
    END
  END Z
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.495 0.44 9.705 3.34 ;
    END
  END BN
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.615 0.44 18.825 3.34 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 35.415 0.44 35.625 3.34 ;
    END
  END AN
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 28.575 1.52 28.925 1.78 ;
        RECT 30.335 1.52 30.685 1.78 ;
        RECT 32.095 1.52 32.445 1.78 ;
        RECT 33.855 1.52 34.205 1.78 ;
      LAYER Metal2 ;
        RECT 0 1.55 44.64 1.75 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 2 1.645 2.26 ;
        RECT 2.315 2 2.665 2.26 ;
        RECT 3.335 2 3.685 2.26 ;
        RECT 4.355 2 4.705 2.26 ;
        RECT 10.415 2 10.765 2.26 ;
        RECT 11.435 2 11.785 2.26 ;
        RECT 12.455 2 12.805 2.26 ;
        RECT 13.475 2 13.825 2.26 ;
      LAYER Metal2 ;
        RECT 0 2.03 44.64 2.23 ;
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
        RECT 5.47 0.44 5.63 0.515 ;
        RECT 5.98 0.44 6.14 2.85 ;
        RECT 6.49 0.44 6.65 0.515 ;
        RECT 7 0.44 7.16 2.85 ;
        RECT 7.51 0.44 7.67 0.515 ;
        RECT 8.02 0.44 8.18 2.85 ;
        RECT 8.53 0.44 8.69 0.515 ;
        RECT 9.04 0.44 9.2 2.85 ;
        RECT 10.51 0.44 10.67 0.515 ;
        RECT 11.02 0.44 11.18 2.85 ;
        RECT 11.53 0.44 11.69 0.515 ;
        RECT 12.04 0.44 12.2 2.85 ;
        RECT 12.55 0.44 12.71 0.515 ;
        RECT 13.06 0.44 13.22 2.85 ;
        RECT 13.57 0.44 13.73 0.515 ;
        RECT 14.08 0.44 14.24 2.85 ;
        RECT 14.59 0.44 14.75 0.515 ;
        RECT 15.1 0.44 15.26 2.85 ;
        RECT 15.61 0.44 15.77 0.515 ;
        RECT 16.12 0.44 16.28 2.85 ;
        RECT 16.63 0.44 16.79 0.515 ;
        RECT 17.14 0.44 17.3 2.85 ;
        RECT 17.65 0.44 17.81 0.515 ;
        RECT 18.16 0.44 18.32 2.85 ;
        RECT 19.12 0.44 19.28 0.515 ;
        RECT 19.63 0.44 19.79 0.925 ;
        RECT 20.14 0.44 20.3 0.515 ;
        RECT 20.65 0.44 20.81 0.925 ;
        RECT 21.16 0.44 21.32 0.515 ;
        RECT 21.67 0.44 21.83 0.925 ;
        RECT 22.18 0.44 22.34 0.515 ;
        RECT 22.69 0.44 22.85 0.925 ;
        RECT 23.2 0.44 23.36 0.515 ;
        RECT 23.71 0.44 23.87 0.925 ;
        RECT 24.22 0.44 24.38 0.515 ;
        RECT 24.73 0.44 24.89 0.925 ;
        RECT 25.24 0.44 25.4 0.515 ;
        RECT 25.75 0.44 25.91 0.925 ;
        RECT 26.26 0.44 26.42 0.515 ;
        RECT 26.77 0.44 26.93 0.925 ;
        RECT 27.28 0.44 27.44 0.515 ;
        RECT 27.79 0.44 27.95 0.925 ;
        RECT 29.55 0.44 29.71 0.925 ;
        RECT 31.31 0.44 31.47 0.925 ;
        RECT 33.07 0.44 33.23 0.925 ;
        RECT 34.83 0.44 34.99 0.925 ;
        RECT 35.92 0.44 36.08 2.85 ;
        RECT 36.43 0.44 36.59 0.925 ;
        RECT 36.94 0.44 37.1 2.85 ;
        RECT 37.45 0.44 37.61 0.925 ;
        RECT 37.96 0.44 38.12 2.85 ;
        RECT 38.47 0.44 38.63 0.925 ;
        RECT 38.98 0.44 39.14 2.85 ;
        RECT 39.49 0.44 39.65 0.925 ;
        RECT 40 0.44 40.16 2.85 ;
        RECT 40.51 0.44 40.67 0.925 ;
        RECT 41.02 0.44 41.18 2.85 ;
        RECT 41.53 0.44 41.69 0.925 ;
        RECT 42.04 0.44 42.2 2.85 ;
        RECT 42.55 0.44 42.71 0.925 ;
        RECT 43.06 0.44 43.22 2.85 ;
        RECT 43.57 0.44 43.73 0.925 ;
        RECT 44.08 0.44 44.24 2.85 ;
        RECT 1.365 0.515 1.575 0.805 ;
        RECT 2.385 0.515 2.595 0.805 ;
        RECT 3.405 0.515 3.615 0.805 ;
        RECT 4.425 0.515 4.635 0.805 ;
        RECT 5.445 0.515 5.655 0.805 ;
        RECT 6.465 0.515 6.675 0.805 ;
        RECT 7.485 0.515 7.695 0.805 ;
        RECT 8.505 0.515 8.715 0.805 ;
        RECT 10.485 0.515 10.695 0.805 ;
        RECT 11.505 0.515 11.715 0.805 ;
        RECT 12.525 0.515 12.735 0.805 ;
        RECT 13.545 0.515 13.755 0.805 ;
        RECT 14.565 0.515 14.775 0.805 ;
        RECT 15.585 0.515 15.795 0.805 ;
        RECT 16.605 0.515 16.815 0.805 ;
        RECT 17.625 0.515 17.835 0.805 ;
        RECT 19.095 0.515 19.305 0.805 ;
        RECT 20.115 0.515 20.325 0.805 ;
        RECT 21.135 0.515 21.345 0.805 ;
        RECT 22.155 0.515 22.365 0.805 ;
        RECT 23.175 0.515 23.385 0.805 ;
        RECT 24.195 0.515 24.405 0.805 ;
        RECT 25.215 0.515 25.425 0.805 ;
        RECT 26.235 0.515 26.445 0.805 ;
        RECT 27.255 0.515 27.465 0.805 ;
        RECT 1.39 0.805 1.55 1.34 ;
        RECT 2.41 0.805 2.57 1.34 ;
        RECT 3.43 0.805 3.59 1.34 ;
        RECT 4.45 0.805 4.61 1.34 ;
        RECT 5.47 0.805 5.63 1.34 ;
        RECT 6.49 0.805 6.65 1.34 ;
        RECT 7.51 0.805 7.67 1.34 ;
        RECT 8.53 0.805 8.69 1.34 ;
        RECT 10.51 0.805 10.67 1.34 ;
        RECT 11.53 0.805 11.69 1.34 ;
        RECT 12.55 0.805 12.71 1.34 ;
        RECT 13.57 0.805 13.73 1.34 ;
        RECT 14.59 0.805 14.75 1.34 ;
        RECT 15.61 0.805 15.77 1.34 ;
        RECT 16.63 0.805 16.79 1.34 ;
        RECT 17.65 0.805 17.81 1.34 ;
        RECT 19.12 0.805 19.28 1.34 ;
        RECT 20.14 0.805 20.3 1.34 ;
        RECT 21.16 0.805 21.32 1.34 ;
        RECT 22.18 0.805 22.34 1.34 ;
        RECT 23.2 0.805 23.36 1.34 ;
        RECT 24.22 0.805 24.38 1.34 ;
        RECT 25.24 0.805 25.4 1.34 ;
        RECT 26.26 0.805 26.42 1.34 ;
        RECT 27.28 0.805 27.44 1.34 ;
        RECT 19.605 0.925 19.815 1.215 ;
        RECT 20.625 0.925 20.835 1.215 ;
        RECT 21.645 0.925 21.855 1.215 ;
        RECT 22.665 0.925 22.875 1.215 ;
        RECT 23.685 0.925 23.895 1.215 ;
        RECT 24.705 0.925 24.915 1.215 ;
        RECT 25.725 0.925 25.935 1.215 ;
        RECT 26.745 0.925 26.955 1.215 ;
        RECT 27.765 0.925 27.975 1.215 ;
        RECT 29.525 0.925 29.735 1.215 ;
        RECT 31.285 0.925 31.495 1.215 ;
        RECT 33.045 0.925 33.255 1.215 ;
        RECT 34.805 0.925 35.015 1.215 ;
        RECT 36.405 0.925 36.615 1.215 ;
        RECT 37.425 0.925 37.635 1.215 ;
        RECT 38.445 0.925 38.655 1.215 ;
        RECT 39.465 0.925 39.675 1.215 ;
        RECT 40.485 0.925 40.695 1.215 ;
        RECT 41.505 0.925 41.715 1.215 ;
        RECT 42.525 0.925 42.735 1.215 ;
        RECT 43.545 0.925 43.755 1.215 ;
        RECT 19.63 1.215 19.79 1.34 ;
        RECT 20.65 1.215 20.81 1.34 ;
        RECT 21.67 1.215 21.83 1.34 ;
        RECT 22.69 1.215 22.85 1.34 ;
        RECT 23.71 1.215 23.87 1.34 ;
        RECT 24.73 1.215 24.89 1.34 ;
        RECT 25.75 1.215 25.91 1.34 ;
        RECT 26.77 1.215 26.93 1.34 ;
        RECT 27.79 1.215 27.95 1.34 ;
        RECT 29.55 1.215 29.71 1.34 ;
        RECT 31.31 1.215 31.47 1.34 ;
        RECT 33.07 1.215 33.23 1.34 ;
        RECT 34.83 1.215 34.99 1.34 ;
        RECT 36.43 1.215 36.59 1.34 ;
        RECT 37.45 1.215 37.61 1.34 ;
        RECT 38.47 1.215 38.63 1.34 ;
        RECT 39.49 1.215 39.65 1.34 ;
        RECT 40.51 1.215 40.67 1.34 ;
        RECT 41.53 1.215 41.69 1.34 ;
        RECT 42.55 1.215 42.71 1.34 ;
        RECT 43.57 1.215 43.73 1.34 ;
        RECT 1.875 2.85 2.085 3.14 ;
        RECT 2.895 2.85 3.105 3.14 ;
        RECT 3.915 2.85 4.125 3.14 ;
        RECT 4.935 2.85 5.145 3.14 ;
        RECT 5.955 2.85 6.165 3.14 ;
        RECT 6.975 2.85 7.185 3.14 ;
        RECT 7.995 2.85 8.205 3.14 ;
        RECT 9.015 2.85 9.225 3.14 ;
        RECT 10.995 2.85 11.205 3.14 ;
        RECT 12.015 2.85 12.225 3.14 ;
        RECT 13.035 2.85 13.245 3.14 ;
        RECT 14.055 2.85 14.265 3.14 ;
        RECT 15.075 2.85 15.285 3.14 ;
        RECT 16.095 2.85 16.305 3.14 ;
        RECT 17.115 2.85 17.325 3.14 ;
        RECT 18.135 2.85 18.345 3.14 ;
        RECT 35.895 2.85 36.105 3.14 ;
        RECT 36.915 2.85 37.125 3.14 ;
        RECT 37.935 2.85 38.145 3.14 ;
        RECT 38.955 2.85 39.165 3.14 ;
        RECT 39.975 2.85 40.185 3.14 ;
        RECT 40.995 2.85 41.205 3.14 ;
        RECT 42.015 2.85 42.225 3.14 ;
        RECT 43.035 2.85 43.245 3.14 ;
        RECT 44.055 2.85 44.265 3.14 ;
        RECT 1.9 3.14 2.06 3.34 ;
        RECT 2.92 3.14 3.08 3.34 ;
        RECT 3.94 3.14 4.1 3.34 ;
        RECT 4.96 3.14 5.12 3.34 ;
        RECT 5.98 3.14 6.14 3.34 ;
        RECT 7 3.14 7.16 3.34 ;
        RECT 8.02 3.14 8.18 3.34 ;
        RECT 9.04 3.14 9.2 3.34 ;
        RECT 11.02 3.14 11.18 3.34 ;
        RECT 12.04 3.14 12.2 3.34 ;
        RECT 13.06 3.14 13.22 3.34 ;
        RECT 14.08 3.14 14.24 3.34 ;
        RECT 15.1 3.14 15.26 3.34 ;
        RECT 16.12 3.14 16.28 3.34 ;
        RECT 17.14 3.14 17.3 3.34 ;
        RECT 18.16 3.14 18.32 3.34 ;
        RECT 35.92 3.14 36.08 3.34 ;
        RECT 36.94 3.14 37.1 3.34 ;
        RECT 37.96 3.14 38.12 3.34 ;
        RECT 38.98 3.14 39.14 3.34 ;
        RECT 40 3.14 40.16 3.34 ;
        RECT 41.02 3.14 41.18 3.34 ;
        RECT 42.04 3.14 42.2 3.34 ;
        RECT 43.06 3.14 43.22 3.34 ;
        RECT 44.08 3.14 44.24 3.34 ;
      LAYER Metal2 ;
        RECT 1.37 0.105 1.57 1.34 ;
        RECT 2.39 0.105 2.59 1.34 ;
        RECT 3.41 0.105 3.61 1.34 ;
        RECT 4.43 0.105 4.63 1.34 ;
        RECT 5.45 0.105 5.65 1.34 ;
        RECT 6.47 0.105 6.67 1.34 ;
        RECT 7.49 0.105 7.69 1.34 ;
        RECT 8.51 0.105 8.71 1.34 ;
        RECT 10.49 0.105 10.69 1.34 ;
        RECT 11.51 0.105 11.71 1.34 ;
        RECT 12.53 0.105 12.73 1.34 ;
        RECT 13.55 0.105 13.75 1.34 ;
        RECT 14.57 0.105 14.77 1.34 ;
        RECT 15.59 0.105 15.79 1.34 ;
        RECT 16.61 0.105 16.81 1.34 ;
        RECT 17.63 0.105 17.83 1.34 ;
        RECT 19.1 0.105 19.3 1.34 ;
        RECT 19.61 0.105 19.81 1.34 ;
        RECT 20.12 0.105 20.32 1.34 ;
        RECT 20.63 0.105 20.83 1.34 ;
        RECT 21.14 0.105 21.34 1.34 ;
        RECT 21.65 0.105 21.85 1.34 ;
        RECT 22.16 0.105 22.36 1.34 ;
        RECT 22.67 0.105 22.87 1.34 ;
        RECT 23.18 0.105 23.38 1.34 ;
        RECT 23.69 0.105 23.89 1.34 ;
        RECT 24.2 0.105 24.4 1.34 ;
        RECT 24.71 0.105 24.91 1.34 ;
        RECT 25.22 0.105 25.42 1.34 ;
        RECT 25.73 0.105 25.93 1.34 ;
        RECT 26.24 0.105 26.44 1.34 ;
        RECT 26.75 0.105 26.95 1.34 ;
        RECT 27.26 0.105 27.46 1.34 ;
        RECT 27.77 0.105 27.97 1.34 ;
        RECT 29.53 0.105 29.73 1.34 ;
        RECT 31.29 0.105 31.49 1.34 ;
        RECT 33.05 0.105 33.25 1.34 ;
        RECT 34.81 0.105 35.01 1.34 ;
        RECT 36.41 0.105 36.61 1.34 ;
        RECT 37.43 0.105 37.63 1.34 ;
        RECT 38.45 0.105 38.65 1.34 ;
        RECT 39.47 0.105 39.67 1.34 ;
        RECT 40.49 0.105 40.69 1.34 ;
        RECT 41.51 0.105 41.71 1.34 ;
        RECT 42.53 0.105 42.73 1.34 ;
        RECT 43.55 0.105 43.75 1.34 ;
        RECT 1.88 2.44 2.08 3.675 ;
        RECT 2.9 2.44 3.1 3.675 ;
        RECT 3.92 2.44 4.12 3.675 ;
        RECT 4.94 2.44 5.14 3.675 ;
        RECT 5.96 2.44 6.16 3.675 ;
        RECT 6.98 2.44 7.18 3.675 ;
        RECT 8 2.44 8.2 3.675 ;
        RECT 9.02 2.44 9.22 3.675 ;
        RECT 11 2.44 11.2 3.675 ;
        RECT 12.02 2.44 12.22 3.675 ;
        RECT 13.04 2.44 13.24 3.675 ;
        RECT 14.06 2.44 14.26 3.675 ;
        RECT 15.08 2.44 15.28 3.675 ;
        RECT 16.1 2.44 16.3 3.675 ;
        RECT 17.12 2.44 17.32 3.675 ;
        RECT 18.14 2.44 18.34 3.675 ;
        RECT 35.9 2.44 36.1 3.675 ;
        RECT 36.92 2.44 37.12 3.675 ;
        RECT 37.94 2.44 38.14 3.675 ;
        RECT 38.96 2.44 39.16 3.675 ;
        RECT 39.98 2.44 40.18 3.675 ;
        RECT 41 2.44 41.2 3.675 ;
        RECT 42.02 2.44 42.22 3.675 ;
        RECT 43.04 2.44 43.24 3.675 ;
        RECT 44.06 2.44 44.26 3.675 ;
      LAYER Metal3 ;
        RECT 1.325 0.15 27.505 0.35 ;
        RECT 19.565 0.56 43.795 0.76 ;
        RECT 0.815 2.485 9.265 2.685 ;
        RECT 9.935 2.485 44.305 2.685 ;
      LAYER Via1 ;
        RECT 1.375 0.565 1.565 0.755 ;
        RECT 2.395 0.565 2.585 0.755 ;
        RECT 3.415 0.565 3.605 0.755 ;
        RECT 4.435 0.565 4.625 0.755 ;
        RECT 5.455 0.565 5.645 0.755 ;
        RECT 6.475 0.565 6.665 0.755 ;
        RECT 7.495 0.565 7.685 0.755 ;
        RECT 8.515 0.565 8.705 0.755 ;
        RECT 10.495 0.565 10.685 0.755 ;
        RECT 11.515 0.565 11.705 0.755 ;
        RECT 12.535 0.565 12.725 0.755 ;
        RECT 13.555 0.565 13.745 0.755 ;
        RECT 14.575 0.565 14.765 0.755 ;
        RECT 15.595 0.565 15.785 0.755 ;
        RECT 16.615 0.565 16.805 0.755 ;
        RECT 17.635 0.565 17.825 0.755 ;
        RECT 19.105 0.565 19.295 0.755 ;
        RECT 20.125 0.565 20.315 0.755 ;
        RECT 21.145 0.565 21.335 0.755 ;
        RECT 22.165 0.565 22.355 0.755 ;
        RECT 23.185 0.565 23.375 0.755 ;
        RECT 24.205 0.565 24.395 0.755 ;
        RECT 25.225 0.565 25.415 0.755 ;
        RECT 26.245 0.565 26.435 0.755 ;
        RECT 27.265 0.565 27.455 0.755 ;
        RECT 19.615 0.975 19.805 1.165 ;
        RECT 20.635 0.975 20.825 1.165 ;
        RECT 21.655 0.975 21.845 1.165 ;
        RECT 22.675 0.975 22.865 1.165 ;
        RECT 23.695 0.975 23.885 1.165 ;
        RECT 24.715 0.975 24.905 1.165 ;
        RECT 25.735 0.975 25.925 1.165 ;
        RECT 26.755 0.975 26.945 1.165 ;
        RECT 27.775 0.975 27.965 1.165 ;
        RECT 29.535 0.975 29.725 1.165 ;
        RECT 31.295 0.975 31.485 1.165 ;
        RECT 33.055 0.975 33.245 1.165 ;
        RECT 34.815 0.975 35.005 1.165 ;
        RECT 36.415 0.975 36.605 1.165 ;
        RECT 37.435 0.975 37.625 1.165 ;
        RECT 38.455 0.975 38.645 1.165 ;
        RECT 39.475 0.975 39.665 1.165 ;
        RECT 40.495 0.975 40.685 1.165 ;
        RECT 41.515 0.975 41.705 1.165 ;
        RECT 42.535 0.975 42.725 1.165 ;
        RECT 43.555 0.975 43.745 1.165 ;
        RECT 28.655 1.555 28.845 1.745 ;
        RECT 30.415 1.555 30.605 1.745 ;
        RECT 32.175 1.555 32.365 1.745 ;
        RECT 33.935 1.555 34.125 1.745 ;
        RECT 1.375 2.035 1.565 2.225 ;
        RECT 2.395 2.035 2.585 2.225 ;
        RECT 3.415 2.035 3.605 2.225 ;
        RECT 4.435 2.035 4.625 2.225 ;
        RECT 10.495 2.035 10.685 2.225 ;
        RECT 11.515 2.035 11.705 2.225 ;
        RECT 12.535 2.035 12.725 2.225 ;
        RECT 13.555 2.035 13.745 2.225 ;
        RECT 0.865 2.9 1.055 3.09 ;
        RECT 1.885 2.9 2.075 3.09 ;
        RECT 2.905 2.9 3.095 3.09 ;
        RECT 3.925 2.9 4.115 3.09 ;
        RECT 4.945 2.9 5.135 3.09 ;
        RECT 5.965 2.9 6.155 3.09 ;
        RECT 6.985 2.9 7.175 3.09 ;
        RECT 8.005 2.9 8.195 3.09 ;
        RECT 9.025 2.9 9.215 3.09 ;
        RECT 9.985 2.9 10.175 3.09 ;
        RECT 11.005 2.9 11.195 3.09 ;
        RECT 12.025 2.9 12.215 3.09 ;
        RECT 13.045 2.9 13.235 3.09 ;
        RECT 14.065 2.9 14.255 3.09 ;
        RECT 15.085 2.9 15.275 3.09 ;
        RECT 16.105 2.9 16.295 3.09 ;
        RECT 17.125 2.9 17.315 3.09 ;
        RECT 18.145 2.9 18.335 3.09 ;
        RECT 35.905 2.9 36.095 3.09 ;
        RECT 36.925 2.9 37.115 3.09 ;
        RECT 37.945 2.9 38.135 3.09 ;
        RECT 38.965 2.9 39.155 3.09 ;
        RECT 39.985 2.9 40.175 3.09 ;
        RECT 41.005 2.9 41.195 3.09 ;
        RECT 42.025 2.9 42.215 3.09 ;
        RECT 43.045 2.9 43.235 3.09 ;
        RECT 44.065 2.9 44.255 3.09 ;
      LAYER Via2 ;
        RECT 1.375 0.155 1.565 0.345 ;
        RECT 2.395 0.155 2.585 0.345 ;
        RECT 3.415 0.155 3.605 0.345 ;
        RECT 4.435 0.155 4.625 0.345 ;
        RECT 5.455 0.155 5.645 0.345 ;
        RECT 6.475 0.155 6.665 0.345 ;
        RECT 7.495 0.155 7.685 0.345 ;
        RECT 8.515 0.155 8.705 0.345 ;
        RECT 10.495 0.155 10.685 0.345 ;
        RECT 11.515 0.155 11.705 0.345 ;
        RECT 12.535 0.155 12.725 0.345 ;
        RECT 13.555 0.155 13.745 0.345 ;
        RECT 14.575 0.155 14.765 0.345 ;
        RECT 15.595 0.155 15.785 0.345 ;
        RECT 16.615 0.155 16.805 0.345 ;
        RECT 17.635 0.155 17.825 0.345 ;
        RECT 19.105 0.155 19.295 0.345 ;
        RECT 20.125 0.155 20.315 0.345 ;
        RECT 21.145 0.155 21.335 0.345 ;
        RECT 22.165 0.155 22.355 0.345 ;
        RECT 23.185 0.155 23.375 0.345 ;
        RECT 24.205 0.155 24.395 0.345 ;
        RECT 25.225 0.155 25.415 0.345 ;
        RECT 26.245 0.155 26.435 0.345 ;
        RECT 27.265 0.155 27.455 0.345 ;
        RECT 19.615 0.565 19.805 0.755 ;
        RECT 20.635 0.565 20.825 0.755 ;
        RECT 21.655 0.565 21.845 0.755 ;
        RECT 22.675 0.565 22.865 0.755 ;
        RECT 23.695 0.565 23.885 0.755 ;
        RECT 24.715 0.565 24.905 0.755 ;
        RECT 25.735 0.565 25.925 0.755 ;
        RECT 26.755 0.565 26.945 0.755 ;
        RECT 27.775 0.565 27.965 0.755 ;
        RECT 29.535 0.565 29.725 0.755 ;
        RECT 31.295 0.565 31.485 0.755 ;
        RECT 33.055 0.565 33.245 0.755 ;
        RECT 34.815 0.565 35.005 0.755 ;
        RECT 36.415 0.565 36.605 0.755 ;
        RECT 37.435 0.565 37.625 0.755 ;
        RECT 38.455 0.565 38.645 0.755 ;
        RECT 39.475 0.565 39.665 0.755 ;
        RECT 40.495 0.565 40.685 0.755 ;
        RECT 41.515 0.565 41.705 0.755 ;
        RECT 42.535 0.565 42.725 0.755 ;
        RECT 43.555 0.565 43.745 0.755 ;
        RECT 0.865 2.49 1.055 2.68 ;
        RECT 1.885 2.49 2.075 2.68 ;
        RECT 2.905 2.49 3.095 2.68 ;
        RECT 3.925 2.49 4.115 2.68 ;
        RECT 4.945 2.49 5.135 2.68 ;
        RECT 5.965 2.49 6.155 2.68 ;
        RECT 6.985 2.49 7.175 2.68 ;
        RECT 8.005 2.49 8.195 2.68 ;
        RECT 9.025 2.49 9.215 2.68 ;
        RECT 9.985 2.49 10.175 2.68 ;
        RECT 11.005 2.49 11.195 2.68 ;
        RECT 12.025 2.49 12.215 2.68 ;
        RECT 13.045 2.49 13.235 2.68 ;
        RECT 14.065 2.49 14.255 2.68 ;
        RECT 15.085 2.49 15.275 2.68 ;
        RECT 16.105 2.49 16.295 2.68 ;
        RECT 17.125 2.49 17.315 2.68 ;
        RECT 18.145 2.49 18.335 2.68 ;
        RECT 35.905 2.49 36.095 2.68 ;
        RECT 36.925 2.49 37.115 2.68 ;
        RECT 37.945 2.49 38.135 2.68 ;
        RECT 38.965 2.49 39.155 2.68 ;
        RECT 39.985 2.49 40.175 2.68 ;
        RECT 41.005 2.49 41.195 2.68 ;
        RECT 42.025 2.49 42.215 2.68 ;
        RECT 43.045 2.49 43.235 2.68 ;
        RECT 44.065 2.49 44.255 2.68 ;
  END
END mcml_and2_x4

END LIBRARY
