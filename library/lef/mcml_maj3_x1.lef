VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_maj3_x1
  CLASS BLOCK ;
  FOREIGN mcml_maj3_x1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 41.28 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 41.28 0.22 ;
        RECT 15.83 0.22 15.99 1.34 ;
        RECT 30.47 0.22 30.63 1.34 ;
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
        RECT 21.31 2.44 21.47 3.56 ;
        RECT 24.43 2.44 24.59 3.56 ;
        RECT 0 3.56 41.28 4 ;
    END
  END VDD
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.015 0.44 3.225 3.34 ;
    END
  END B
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
      LAYER Metal2 ;
        RECT 11.9 2.44 12.1 3.675 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.175 0.44 17.385 3.34 ;
      LAYER Metal2 ;
        RECT 17.18 0.105 17.38 1.34 ;
    END
  END AN
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 20.8 0.44 20.96 0.515 ;
        RECT 20.775 0.515 20.985 0.805 ;
        RECT 20.8 0.805 20.96 3.34 ;
      LAYER Metal2 ;
        RECT 20.78 0.105 20.98 1.34 ;
    END
  END ZN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 23.92 0.44 24.08 2.44 ;
        RECT 23.895 2.44 24.105 2.73 ;
        RECT 23.92 2.73 24.08 3.34 ;
      LAYER Metal2 ;
        RECT 23.9 2.44 24.1 3.675 ;
    END
  END Z
  PIN CN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 34.935 0.44 35.145 3.34 ;
    END
  END CN
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 38.055 0.44 38.265 3.34 ;
    END
  END C
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 15.735 1.52 16.085 1.78 ;
        RECT 30.375 1.52 30.725 1.78 ;
      LAYER Metal2 ;
        RECT 0 1.55 41.28 1.75 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 2 1.165 2.26 ;
        RECT 3.935 2 4.285 2.26 ;
        RECT 21.215 2 21.565 2.26 ;
        RECT 24.335 2 24.685 2.26 ;
      LAYER Metal2 ;
        RECT 0 2.03 41.28 2.23 ;
    END
  END RFP
  OBS
      LAYER Metal1 ;
        RECT 0.4 0.44 0.56 2.85 ;
        RECT 0.91 0.44 1.07 0.925 ;
        RECT 1.42 0.44 1.58 2.85 ;
        RECT 1.93 0.44 2.09 0.925 ;
        RECT 2.44 0.44 2.6 2.85 ;
        RECT 3.52 0.44 3.68 2.44 ;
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
        RECT 20.295 0.44 20.505 3.34 ;
        RECT 21.31 0.44 21.47 0.515 ;
        RECT 21.82 0.44 21.98 0.515 ;
        RECT 22.33 0.44 22.49 0.515 ;
        RECT 22.84 0.44 23 0.515 ;
        RECT 23.415 0.44 23.625 3.34 ;
        RECT 24.43 0.44 24.59 0.515 ;
        RECT 24.94 0.44 25.1 2.44 ;
        RECT 25.45 0.44 25.61 0.515 ;
        RECT 25.96 0.44 26.12 2.44 ;
        RECT 26.535 0.44 26.745 3.34 ;
        RECT 27.04 0.44 27.2 0.515 ;
        RECT 27.55 0.44 27.71 0.925 ;
        RECT 28.06 0.44 28.22 0.515 ;
        RECT 28.57 0.44 28.73 0.925 ;
        RECT 29.08 0.44 29.24 0.515 ;
        RECT 29.59 0.44 29.75 0.925 ;
        RECT 31.35 0.44 31.51 0.925 ;
        RECT 31.815 0.44 32.025 3.34 ;
        RECT 32.32 0.44 32.48 0.515 ;
        RECT 32.83 0.44 32.99 0.925 ;
        RECT 33.34 0.44 33.5 0.515 ;
        RECT 33.85 0.44 34.01 0.925 ;
        RECT 34.36 0.44 34.52 0.515 ;
        RECT 35.44 0.44 35.6 2.44 ;
        RECT 35.95 0.44 36.11 0.515 ;
        RECT 36.46 0.44 36.62 2.44 ;
        RECT 36.97 0.44 37.13 0.515 ;
        RECT 37.48 0.44 37.64 2.44 ;
        RECT 38.56 0.44 38.72 0.515 ;
        RECT 39.07 0.44 39.23 0.515 ;
        RECT 39.58 0.44 39.74 0.515 ;
        RECT 40.09 0.44 40.25 0.515 ;
        RECT 40.6 0.44 40.76 0.515 ;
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
        RECT 21.285 0.515 21.495 0.805 ;
        RECT 21.795 0.515 22.005 0.805 ;
        RECT 22.305 0.515 22.515 0.805 ;
        RECT 22.815 0.515 23.025 0.805 ;
        RECT 24.405 0.515 24.615 0.805 ;
        RECT 25.425 0.515 25.635 0.805 ;
        RECT 27.015 0.515 27.225 0.805 ;
        RECT 28.035 0.515 28.245 0.805 ;
        RECT 29.055 0.515 29.265 0.805 ;
        RECT 32.295 0.515 32.505 0.805 ;
        RECT 33.315 0.515 33.525 0.805 ;
        RECT 34.335 0.515 34.545 0.805 ;
        RECT 35.925 0.515 36.135 0.805 ;
        RECT 36.945 0.515 37.155 0.805 ;
        RECT 38.535 0.515 38.745 0.805 ;
        RECT 39.045 0.515 39.255 0.805 ;
        RECT 39.555 0.515 39.765 0.805 ;
        RECT 40.065 0.515 40.275 0.805 ;
        RECT 40.575 0.515 40.785 0.805 ;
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
        RECT 21.31 0.805 21.47 1.34 ;
        RECT 21.82 0.805 21.98 3.34 ;
        RECT 22.33 0.805 22.49 1.34 ;
        RECT 22.84 0.805 23 3.34 ;
        RECT 24.43 0.805 24.59 1.34 ;
        RECT 25.45 0.805 25.61 1.34 ;
        RECT 27.04 0.805 27.2 1.34 ;
        RECT 28.06 0.805 28.22 1.34 ;
        RECT 29.08 0.805 29.24 1.34 ;
        RECT 32.32 0.805 32.48 1.34 ;
        RECT 33.34 0.805 33.5 1.34 ;
        RECT 34.36 0.805 34.52 1.34 ;
        RECT 35.95 0.805 36.11 1.34 ;
        RECT 36.97 0.805 37.13 1.34 ;
        RECT 38.56 0.805 38.72 3.34 ;
        RECT 39.07 0.805 39.23 1.34 ;
        RECT 39.58 0.805 39.74 3.34 ;
        RECT 40.09 0.805 40.25 1.34 ;
        RECT 40.6 0.805 40.76 3.34 ;
        RECT 0.885 0.925 1.095 1.215 ;
        RECT 1.905 0.925 2.115 1.215 ;
        RECT 6.645 0.925 6.855 1.215 ;
        RECT 7.665 0.925 7.875 1.215 ;
        RECT 12.375 0.925 12.585 1.215 ;
        RECT 13.395 0.925 13.605 1.215 ;
        RECT 14.415 0.925 14.625 1.215 ;
        RECT 27.525 0.925 27.735 1.215 ;
        RECT 28.545 0.925 28.755 1.215 ;
        RECT 29.565 0.925 29.775 1.215 ;
        RECT 31.325 0.925 31.535 1.215 ;
        RECT 32.805 0.925 33.015 1.215 ;
        RECT 33.825 0.925 34.035 1.215 ;
        RECT 0.91 1.215 1.07 1.34 ;
        RECT 1.93 1.215 2.09 1.34 ;
        RECT 6.67 1.215 6.83 1.34 ;
        RECT 7.69 1.215 7.85 1.34 ;
        RECT 12.4 1.215 12.56 1.34 ;
        RECT 13.42 1.215 13.58 1.34 ;
        RECT 14.44 1.215 14.6 1.34 ;
        RECT 27.55 1.215 27.71 1.34 ;
        RECT 28.57 1.215 28.73 1.34 ;
        RECT 29.59 1.215 29.75 1.34 ;
        RECT 31.35 1.215 31.51 1.34 ;
        RECT 32.83 1.215 32.99 1.34 ;
        RECT 33.85 1.215 34.01 1.34 ;
        RECT 3.495 2.44 3.705 2.73 ;
        RECT 4.515 2.44 4.725 2.73 ;
        RECT 5.535 2.44 5.745 2.73 ;
        RECT 6.135 2.44 6.345 2.73 ;
        RECT 7.155 2.44 7.365 2.73 ;
        RECT 8.175 2.44 8.385 2.73 ;
        RECT 24.915 2.44 25.125 2.73 ;
        RECT 25.935 2.44 26.145 2.73 ;
        RECT 35.415 2.44 35.625 2.73 ;
        RECT 36.435 2.44 36.645 2.73 ;
        RECT 37.455 2.44 37.665 2.73 ;
        RECT 3.52 2.73 3.68 3.34 ;
        RECT 4.54 2.73 4.7 3.34 ;
        RECT 5.56 2.73 5.72 3.34 ;
        RECT 6.16 2.73 6.32 3.34 ;
        RECT 7.18 2.73 7.34 3.34 ;
        RECT 8.2 2.73 8.36 3.34 ;
        RECT 24.94 2.73 25.1 3.34 ;
        RECT 25.96 2.73 26.12 3.34 ;
        RECT 35.44 2.73 35.6 3.34 ;
        RECT 36.46 2.73 36.62 3.34 ;
        RECT 37.48 2.73 37.64 3.34 ;
        RECT 0.375 2.85 0.585 3.14 ;
        RECT 1.395 2.85 1.605 3.14 ;
        RECT 2.415 2.85 2.625 3.14 ;
        RECT 9.255 2.85 9.465 3.14 ;
        RECT 10.275 2.85 10.485 3.14 ;
        RECT 11.295 2.85 11.505 3.14 ;
        RECT 0.4 3.14 0.56 3.34 ;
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
        RECT 21.29 0.105 21.49 1.34 ;
        RECT 21.8 0.105 22 1.34 ;
        RECT 22.31 0.105 22.51 1.34 ;
        RECT 22.82 0.105 23.02 1.34 ;
        RECT 23.42 0.105 23.62 1.34 ;
        RECT 24.41 0.105 24.61 1.34 ;
        RECT 25.43 0.105 25.63 1.34 ;
        RECT 27.02 0.105 27.22 1.34 ;
        RECT 27.53 0.105 27.73 1.34 ;
        RECT 28.04 0.105 28.24 1.34 ;
        RECT 28.55 0.105 28.75 1.34 ;
        RECT 29.06 0.105 29.26 1.34 ;
        RECT 29.57 0.105 29.77 1.34 ;
        RECT 31.33 0.105 31.53 1.34 ;
        RECT 32.3 0.105 32.5 1.34 ;
        RECT 32.81 0.105 33.01 1.34 ;
        RECT 33.32 0.105 33.52 1.34 ;
        RECT 33.83 0.105 34.03 1.34 ;
        RECT 34.34 0.105 34.54 1.34 ;
        RECT 35.93 0.105 36.13 1.34 ;
        RECT 36.95 0.105 37.15 1.34 ;
        RECT 38.54 0.105 38.74 1.34 ;
        RECT 39.05 0.105 39.25 1.34 ;
        RECT 39.56 0.105 39.76 1.34 ;
        RECT 40.07 0.105 40.27 1.34 ;
        RECT 40.58 0.105 40.78 1.34 ;
        RECT 0.38 2.44 0.58 3.675 ;
        RECT 1.4 2.44 1.6 3.675 ;
        RECT 2.42 2.44 2.62 3.675 ;
        RECT 3.5 2.44 3.7 3.675 ;
        RECT 4.52 2.44 4.72 3.675 ;
        RECT 5.54 2.44 5.74 3.675 ;
        RECT 6.14 2.44 6.34 3.675 ;
        RECT 7.16 2.44 7.36 3.675 ;
        RECT 8.18 2.44 8.38 3.675 ;
        RECT 9.26 2.44 9.46 3.675 ;
        RECT 10.28 2.44 10.48 3.675 ;
        RECT 11.3 2.44 11.5 3.675 ;
        RECT 20.3 2.44 20.5 3.675 ;
        RECT 24.92 2.44 25.12 3.675 ;
        RECT 25.94 2.44 26.14 3.675 ;
        RECT 26.54 2.44 26.74 3.675 ;
        RECT 31.82 2.44 32.02 3.675 ;
        RECT 35.42 2.44 35.62 3.675 ;
        RECT 36.44 2.44 36.64 3.675 ;
        RECT 37.46 2.44 37.66 3.675 ;
      LAYER Metal3 ;
        RECT 3.965 0.15 19.945 0.35 ;
        RECT 21.245 0.15 29.305 0.35 ;
        RECT 32.255 0.15 40.315 0.35 ;
        RECT 0.845 0.56 14.665 0.76 ;
        RECT 17.135 0.56 23.665 0.76 ;
        RECT 27.485 0.56 34.075 0.76 ;
        RECT 12.845 0.97 19.435 1.17 ;
        RECT 20.735 0.97 40.825 1.17 ;
        RECT 0.335 2.485 32.065 2.685 ;
        RECT 3.455 2.895 26.785 3.095 ;
        RECT 11.855 3.305 20.545 3.505 ;
        RECT 23.855 3.305 37.705 3.505 ;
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
        RECT 20.785 0.565 20.975 0.755 ;
        RECT 21.295 0.565 21.485 0.755 ;
        RECT 21.805 0.565 21.995 0.755 ;
        RECT 22.315 0.565 22.505 0.755 ;
        RECT 22.825 0.565 23.015 0.755 ;
        RECT 24.415 0.565 24.605 0.755 ;
        RECT 25.435 0.565 25.625 0.755 ;
        RECT 27.025 0.565 27.215 0.755 ;
        RECT 28.045 0.565 28.235 0.755 ;
        RECT 29.065 0.565 29.255 0.755 ;
        RECT 32.305 0.565 32.495 0.755 ;
        RECT 33.325 0.565 33.515 0.755 ;
        RECT 34.345 0.565 34.535 0.755 ;
        RECT 35.935 0.565 36.125 0.755 ;
        RECT 36.955 0.565 37.145 0.755 ;
        RECT 38.545 0.565 38.735 0.755 ;
        RECT 39.055 0.565 39.245 0.755 ;
        RECT 39.565 0.565 39.755 0.755 ;
        RECT 40.075 0.565 40.265 0.755 ;
        RECT 40.585 0.565 40.775 0.755 ;
        RECT 0.895 0.975 1.085 1.165 ;
        RECT 1.915 0.975 2.105 1.165 ;
        RECT 6.655 0.975 6.845 1.165 ;
        RECT 7.675 0.975 7.865 1.165 ;
        RECT 12.385 0.975 12.575 1.165 ;
        RECT 13.405 0.975 13.595 1.165 ;
        RECT 14.425 0.975 14.615 1.165 ;
        RECT 17.185 0.975 17.375 1.165 ;
        RECT 23.425 0.975 23.615 1.165 ;
        RECT 27.535 0.975 27.725 1.165 ;
        RECT 28.555 0.975 28.745 1.165 ;
        RECT 29.575 0.975 29.765 1.165 ;
        RECT 31.335 0.975 31.525 1.165 ;
        RECT 32.815 0.975 33.005 1.165 ;
        RECT 33.835 0.975 34.025 1.165 ;
        RECT 15.815 1.555 16.005 1.745 ;
        RECT 30.455 1.555 30.645 1.745 ;
        RECT 0.895 2.035 1.085 2.225 ;
        RECT 4.015 2.035 4.205 2.225 ;
        RECT 21.295 2.035 21.485 2.225 ;
        RECT 24.415 2.035 24.605 2.225 ;
        RECT 3.505 2.49 3.695 2.68 ;
        RECT 4.525 2.49 4.715 2.68 ;
        RECT 5.545 2.49 5.735 2.68 ;
        RECT 6.145 2.49 6.335 2.68 ;
        RECT 7.165 2.49 7.355 2.68 ;
        RECT 8.185 2.49 8.375 2.68 ;
        RECT 11.905 2.49 12.095 2.68 ;
        RECT 20.305 2.49 20.495 2.68 ;
        RECT 23.905 2.49 24.095 2.68 ;
        RECT 24.925 2.49 25.115 2.68 ;
        RECT 25.945 2.49 26.135 2.68 ;
        RECT 26.545 2.49 26.735 2.68 ;
        RECT 35.425 2.49 35.615 2.68 ;
        RECT 36.445 2.49 36.635 2.68 ;
        RECT 37.465 2.49 37.655 2.68 ;
        RECT 0.385 2.9 0.575 3.09 ;
        RECT 1.405 2.9 1.595 3.09 ;
        RECT 2.425 2.9 2.615 3.09 ;
        RECT 9.265 2.9 9.455 3.09 ;
        RECT 10.285 2.9 10.475 3.09 ;
        RECT 11.305 2.9 11.495 3.09 ;
        RECT 31.825 2.9 32.015 3.09 ;
      LAYER Via2 ;
        RECT 4.015 0.155 4.205 0.345 ;
        RECT 5.035 0.155 5.225 0.345 ;
        RECT 9.775 0.155 9.965 0.345 ;
        RECT 10.795 0.155 10.985 0.345 ;
        RECT 17.665 0.155 17.855 0.345 ;
        RECT 18.685 0.155 18.875 0.345 ;
        RECT 19.705 0.155 19.895 0.345 ;
        RECT 21.295 0.155 21.485 0.345 ;
        RECT 22.315 0.155 22.505 0.345 ;
        RECT 24.415 0.155 24.605 0.345 ;
        RECT 25.435 0.155 25.625 0.345 ;
        RECT 27.025 0.155 27.215 0.345 ;
        RECT 28.045 0.155 28.235 0.345 ;
        RECT 29.065 0.155 29.255 0.345 ;
        RECT 32.305 0.155 32.495 0.345 ;
        RECT 33.325 0.155 33.515 0.345 ;
        RECT 34.345 0.155 34.535 0.345 ;
        RECT 35.935 0.155 36.125 0.345 ;
        RECT 36.955 0.155 37.145 0.345 ;
        RECT 39.055 0.155 39.245 0.345 ;
        RECT 40.075 0.155 40.265 0.345 ;
        RECT 0.895 0.565 1.085 0.755 ;
        RECT 1.915 0.565 2.105 0.755 ;
        RECT 6.655 0.565 6.845 0.755 ;
        RECT 7.675 0.565 7.865 0.755 ;
        RECT 12.385 0.565 12.575 0.755 ;
        RECT 13.405 0.565 13.595 0.755 ;
        RECT 14.425 0.565 14.615 0.755 ;
        RECT 17.185 0.565 17.375 0.755 ;
        RECT 23.425 0.565 23.615 0.755 ;
        RECT 27.535 0.565 27.725 0.755 ;
        RECT 28.555 0.565 28.745 0.755 ;
        RECT 29.575 0.565 29.765 0.755 ;
        RECT 31.335 0.565 31.525 0.755 ;
        RECT 32.815 0.565 33.005 0.755 ;
        RECT 33.835 0.565 34.025 0.755 ;
        RECT 12.895 0.975 13.085 1.165 ;
        RECT 13.915 0.975 14.105 1.165 ;
        RECT 14.935 0.975 15.125 1.165 ;
        RECT 16.695 0.975 16.885 1.165 ;
        RECT 18.175 0.975 18.365 1.165 ;
        RECT 19.195 0.975 19.385 1.165 ;
        RECT 20.785 0.975 20.975 1.165 ;
        RECT 21.805 0.975 21.995 1.165 ;
        RECT 22.825 0.975 23.015 1.165 ;
        RECT 38.545 0.975 38.735 1.165 ;
        RECT 39.565 0.975 39.755 1.165 ;
        RECT 40.585 0.975 40.775 1.165 ;
        RECT 0.385 2.49 0.575 2.68 ;
        RECT 1.405 2.49 1.595 2.68 ;
        RECT 2.425 2.49 2.615 2.68 ;
        RECT 9.265 2.49 9.455 2.68 ;
        RECT 10.285 2.49 10.475 2.68 ;
        RECT 11.305 2.49 11.495 2.68 ;
        RECT 31.825 2.49 32.015 2.68 ;
        RECT 3.505 2.9 3.695 3.09 ;
        RECT 4.525 2.9 4.715 3.09 ;
        RECT 5.545 2.9 5.735 3.09 ;
        RECT 6.145 2.9 6.335 3.09 ;
        RECT 7.165 2.9 7.355 3.09 ;
        RECT 8.185 2.9 8.375 3.09 ;
        RECT 26.545 2.9 26.735 3.09 ;
        RECT 11.905 3.31 12.095 3.5 ;
        RECT 20.305 3.31 20.495 3.5 ;
        RECT 23.905 3.31 24.095 3.5 ;
        RECT 24.925 3.31 25.115 3.5 ;
        RECT 25.945 3.31 26.135 3.5 ;
        RECT 35.425 3.31 35.615 3.5 ;
        RECT 36.445 3.31 36.635 3.5 ;
        RECT 37.465 3.31 37.655 3.5 ;
  END
END mcml_maj3_x1

END LIBRARY
