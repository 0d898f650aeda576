VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_dff_x1
  CLASS BLOCK ;
  FOREIGN mcml_dff_x1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 41.76 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 41.76 0.22 ;
        RECT 16.79 0.22 16.95 1.34 ;
        RECT 24.95 0.22 25.11 1.34 ;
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
        RECT 30.43 2.44 30.59 3.56 ;
        RECT 33.55 2.44 33.71 3.56 ;
        RECT 0 3.56 41.76 4 ;
    END
  END VDD
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.615 0.44 6.825 3.34 ;
    END
  END D
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.735 0.44 9.945 3.34 ;
    END
  END DN
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.855 0.44 13.065 3.34 ;
      LAYER Metal2 ;
        RECT 12.86 2.44 13.06 3.675 ;
    END
  END CK
  PIN CKN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.015 0.44 21.225 3.34 ;
    END
  END CKN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 29.92 0.44 30.08 2.44 ;
        RECT 29.895 2.44 30.105 2.73 ;
        RECT 29.92 2.73 30.08 3.34 ;
      LAYER Metal2 ;
        RECT 29.9 2.44 30.1 3.675 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 33.04 0.44 33.2 0.515 ;
        RECT 33.015 0.515 33.225 0.805 ;
        RECT 33.04 0.805 33.2 3.34 ;
      LAYER Metal2 ;
        RECT 33.02 0.105 33.22 1.34 ;
    END
  END QN
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 16.695 1.52 17.045 1.78 ;
        RECT 24.855 1.52 25.205 1.78 ;
      LAYER Metal2 ;
        RECT 0 1.55 41.76 1.75 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 2 1.645 2.26 ;
        RECT 4.415 2 4.765 2.26 ;
        RECT 30.335 2 30.685 2.26 ;
        RECT 33.455 2 33.805 2.26 ;
      LAYER Metal2 ;
        RECT 0 2.03 41.76 2.23 ;
    END
  END RFP
  OBS
      LAYER Metal1 ;
        RECT 0.375 0.44 0.585 3.34 ;
        RECT 0.88 0.44 1.04 2.44 ;
        RECT 1.39 0.44 1.55 0.515 ;
        RECT 1.9 0.44 2.06 2.44 ;
        RECT 2.41 0.44 2.57 0.515 ;
        RECT 2.92 0.44 3.08 2.44 ;
        RECT 3.495 0.44 3.705 3.34 ;
        RECT 4 0.44 4.16 2.85 ;
        RECT 4.51 0.44 4.67 0.515 ;
        RECT 5.02 0.44 5.18 2.85 ;
        RECT 5.53 0.44 5.69 0.515 ;
        RECT 6.04 0.44 6.2 2.85 ;
        RECT 7.12 0.44 7.28 2.44 ;
        RECT 7.63 0.44 7.79 0.925 ;
        RECT 8.14 0.44 8.3 2.44 ;
        RECT 8.65 0.44 8.81 0.925 ;
        RECT 9.16 0.44 9.32 2.44 ;
        RECT 10.24 0.44 10.4 2.85 ;
        RECT 10.75 0.44 10.91 0.925 ;
        RECT 11.26 0.44 11.42 2.85 ;
        RECT 11.77 0.44 11.93 0.925 ;
        RECT 12.28 0.44 12.44 2.85 ;
        RECT 13.36 0.44 13.52 0.515 ;
        RECT 13.87 0.44 14.03 0.515 ;
        RECT 14.38 0.44 14.54 0.515 ;
        RECT 14.89 0.44 15.05 0.515 ;
        RECT 15.4 0.44 15.56 0.515 ;
        RECT 15.91 0.44 16.07 0.515 ;
        RECT 17.67 0.44 17.83 0.515 ;
        RECT 18.4 0.44 18.56 0.925 ;
        RECT 18.91 0.44 19.07 0.515 ;
        RECT 19.42 0.44 19.58 0.925 ;
        RECT 19.93 0.44 20.09 0.515 ;
        RECT 20.44 0.44 20.6 0.925 ;
        RECT 21.52 0.44 21.68 0.925 ;
        RECT 22.03 0.44 22.19 0.515 ;
        RECT 22.54 0.44 22.7 0.925 ;
        RECT 23.05 0.44 23.21 0.515 ;
        RECT 23.56 0.44 23.72 0.925 ;
        RECT 24.07 0.44 24.23 0.515 ;
        RECT 25.83 0.44 25.99 0.515 ;
        RECT 26.295 0.44 26.505 3.34 ;
        RECT 26.8 0.44 26.96 0.515 ;
        RECT 27.31 0.44 27.47 0.515 ;
        RECT 27.82 0.44 27.98 0.515 ;
        RECT 28.33 0.44 28.49 0.515 ;
        RECT 28.84 0.44 29 0.515 ;
        RECT 29.415 0.44 29.625 3.34 ;
        RECT 30.43 0.44 30.59 0.925 ;
        RECT 30.94 0.44 31.1 2.44 ;
        RECT 31.45 0.44 31.61 0.925 ;
        RECT 31.96 0.44 32.12 2.44 ;
        RECT 32.535 0.44 32.745 3.34 ;
        RECT 33.55 0.44 33.71 0.925 ;
        RECT 34.06 0.44 34.22 0.515 ;
        RECT 34.57 0.44 34.73 0.925 ;
        RECT 35.08 0.44 35.24 0.515 ;
        RECT 35.655 0.44 35.865 3.34 ;
        RECT 36.16 0.44 36.32 2.44 ;
        RECT 36.67 0.44 36.83 0.515 ;
        RECT 37.18 0.44 37.34 2.44 ;
        RECT 37.69 0.44 37.85 0.515 ;
        RECT 38.2 0.44 38.36 2.44 ;
        RECT 38.775 0.44 38.985 3.34 ;
        RECT 39.28 0.44 39.44 0.515 ;
        RECT 39.79 0.44 39.95 0.515 ;
        RECT 40.3 0.44 40.46 0.515 ;
        RECT 40.81 0.44 40.97 0.515 ;
        RECT 41.32 0.44 41.48 0.515 ;
        RECT 1.365 0.515 1.575 0.805 ;
        RECT 2.385 0.515 2.595 0.805 ;
        RECT 4.485 0.515 4.695 0.805 ;
        RECT 5.505 0.515 5.715 0.805 ;
        RECT 13.335 0.515 13.545 0.805 ;
        RECT 13.845 0.515 14.055 0.805 ;
        RECT 14.355 0.515 14.565 0.805 ;
        RECT 14.865 0.515 15.075 0.805 ;
        RECT 15.375 0.515 15.585 0.805 ;
        RECT 15.885 0.515 16.095 0.805 ;
        RECT 17.645 0.515 17.855 0.805 ;
        RECT 18.885 0.515 19.095 0.805 ;
        RECT 19.905 0.515 20.115 0.805 ;
        RECT 22.005 0.515 22.215 0.805 ;
        RECT 23.025 0.515 23.235 0.805 ;
        RECT 24.045 0.515 24.255 0.805 ;
        RECT 25.805 0.515 26.015 0.805 ;
        RECT 26.775 0.515 26.985 0.805 ;
        RECT 27.285 0.515 27.495 0.805 ;
        RECT 27.795 0.515 28.005 0.805 ;
        RECT 28.305 0.515 28.515 0.805 ;
        RECT 28.815 0.515 29.025 0.805 ;
        RECT 34.035 0.515 34.245 0.805 ;
        RECT 35.055 0.515 35.265 0.805 ;
        RECT 36.645 0.515 36.855 0.805 ;
        RECT 37.665 0.515 37.875 0.805 ;
        RECT 39.255 0.515 39.465 0.805 ;
        RECT 39.765 0.515 39.975 0.805 ;
        RECT 40.275 0.515 40.485 0.805 ;
        RECT 40.785 0.515 40.995 0.805 ;
        RECT 41.295 0.515 41.505 0.805 ;
        RECT 1.39 0.805 1.55 1.34 ;
        RECT 2.41 0.805 2.57 1.34 ;
        RECT 4.51 0.805 4.67 1.34 ;
        RECT 5.53 0.805 5.69 1.34 ;
        RECT 13.36 0.805 13.52 1.34 ;
        RECT 13.87 0.805 14.03 1.34 ;
        RECT 14.38 0.805 14.54 1.34 ;
        RECT 14.89 0.805 15.05 1.34 ;
        RECT 15.4 0.805 15.56 1.34 ;
        RECT 15.91 0.805 16.07 1.34 ;
        RECT 17.67 0.805 17.83 1.34 ;
        RECT 18.91 0.805 19.07 1.34 ;
        RECT 19.93 0.805 20.09 1.34 ;
        RECT 22.03 0.805 22.19 1.34 ;
        RECT 23.05 0.805 23.21 1.34 ;
        RECT 24.07 0.805 24.23 1.34 ;
        RECT 25.83 0.805 25.99 1.34 ;
        RECT 26.8 0.805 26.96 1.34 ;
        RECT 27.31 0.805 27.47 1.34 ;
        RECT 27.82 0.805 27.98 1.34 ;
        RECT 28.33 0.805 28.49 1.34 ;
        RECT 28.84 0.805 29 1.34 ;
        RECT 34.06 0.805 34.22 3.34 ;
        RECT 35.08 0.805 35.24 3.34 ;
        RECT 36.67 0.805 36.83 1.34 ;
        RECT 37.69 0.805 37.85 1.34 ;
        RECT 39.28 0.805 39.44 3.34 ;
        RECT 39.79 0.805 39.95 1.34 ;
        RECT 40.3 0.805 40.46 3.34 ;
        RECT 40.81 0.805 40.97 1.34 ;
        RECT 41.32 0.805 41.48 3.34 ;
        RECT 7.605 0.925 7.815 1.215 ;
        RECT 8.625 0.925 8.835 1.215 ;
        RECT 10.725 0.925 10.935 1.215 ;
        RECT 11.745 0.925 11.955 1.215 ;
        RECT 18.375 0.925 18.585 1.215 ;
        RECT 19.395 0.925 19.605 1.215 ;
        RECT 20.415 0.925 20.625 1.215 ;
        RECT 21.495 0.925 21.705 1.215 ;
        RECT 22.515 0.925 22.725 1.215 ;
        RECT 23.535 0.925 23.745 1.215 ;
        RECT 30.405 0.925 30.615 1.215 ;
        RECT 31.425 0.925 31.635 1.215 ;
        RECT 33.525 0.925 33.735 1.215 ;
        RECT 34.545 0.925 34.755 1.215 ;
        RECT 7.63 1.215 7.79 1.34 ;
        RECT 8.65 1.215 8.81 1.34 ;
        RECT 10.75 1.215 10.91 1.34 ;
        RECT 11.77 1.215 11.93 1.34 ;
        RECT 18.4 1.215 18.56 1.34 ;
        RECT 19.42 1.215 19.58 1.34 ;
        RECT 20.44 1.215 20.6 1.34 ;
        RECT 21.52 1.215 21.68 1.34 ;
        RECT 22.54 1.215 22.7 1.34 ;
        RECT 23.56 1.215 23.72 1.34 ;
        RECT 30.43 1.215 30.59 1.34 ;
        RECT 31.45 1.215 31.61 1.34 ;
        RECT 33.55 1.215 33.71 1.34 ;
        RECT 34.57 1.215 34.73 1.34 ;
        RECT 0.855 2.44 1.065 2.73 ;
        RECT 1.875 2.44 2.085 2.73 ;
        RECT 2.895 2.44 3.105 2.73 ;
        RECT 7.095 2.44 7.305 2.73 ;
        RECT 8.115 2.44 8.325 2.73 ;
        RECT 9.135 2.44 9.345 2.73 ;
        RECT 30.915 2.44 31.125 2.73 ;
        RECT 31.935 2.44 32.145 2.73 ;
        RECT 36.135 2.44 36.345 2.73 ;
        RECT 37.155 2.44 37.365 2.73 ;
        RECT 38.175 2.44 38.385 2.73 ;
        RECT 0.88 2.73 1.04 3.34 ;
        RECT 1.9 2.73 2.06 3.34 ;
        RECT 2.92 2.73 3.08 3.34 ;
        RECT 7.12 2.73 7.28 3.34 ;
        RECT 8.14 2.73 8.3 3.34 ;
        RECT 9.16 2.73 9.32 3.34 ;
        RECT 30.94 2.73 31.1 3.34 ;
        RECT 31.96 2.73 32.12 3.34 ;
        RECT 36.16 2.73 36.32 3.34 ;
        RECT 37.18 2.73 37.34 3.34 ;
        RECT 38.2 2.73 38.36 3.34 ;
        RECT 3.975 2.85 4.185 3.14 ;
        RECT 4.995 2.85 5.205 3.14 ;
        RECT 6.015 2.85 6.225 3.14 ;
        RECT 10.215 2.85 10.425 3.14 ;
        RECT 11.235 2.85 11.445 3.14 ;
        RECT 12.255 2.85 12.465 3.14 ;
        RECT 4 3.14 4.16 3.34 ;
        RECT 5.02 3.14 5.18 3.34 ;
        RECT 6.04 3.14 6.2 3.34 ;
        RECT 10.24 3.14 10.4 3.34 ;
        RECT 11.26 3.14 11.42 3.34 ;
        RECT 12.28 3.14 12.44 3.34 ;
      LAYER Metal2 ;
        RECT 1.37 0.105 1.57 1.34 ;
        RECT 2.39 0.105 2.59 1.34 ;
        RECT 4.49 0.105 4.69 1.34 ;
        RECT 5.51 0.105 5.71 1.34 ;
        RECT 7.61 0.105 7.81 1.34 ;
        RECT 8.63 0.105 8.83 1.34 ;
        RECT 10.73 0.105 10.93 1.34 ;
        RECT 11.75 0.105 11.95 1.34 ;
        RECT 13.34 0.105 13.54 1.34 ;
        RECT 13.85 0.105 14.05 1.34 ;
        RECT 14.36 0.105 14.56 1.34 ;
        RECT 14.87 0.105 15.07 1.34 ;
        RECT 15.38 0.105 15.58 1.34 ;
        RECT 15.89 0.105 16.09 1.34 ;
        RECT 17.65 0.105 17.85 1.34 ;
        RECT 18.38 0.105 18.58 1.34 ;
        RECT 18.89 0.105 19.09 1.34 ;
        RECT 19.4 0.105 19.6 1.34 ;
        RECT 19.91 0.105 20.11 1.34 ;
        RECT 20.42 0.105 20.62 1.34 ;
        RECT 21.5 0.105 21.7 1.34 ;
        RECT 22.01 0.105 22.21 1.34 ;
        RECT 22.52 0.105 22.72 1.34 ;
        RECT 23.03 0.105 23.23 1.34 ;
        RECT 23.54 0.105 23.74 1.34 ;
        RECT 24.05 0.105 24.25 1.34 ;
        RECT 25.81 0.105 26.01 1.34 ;
        RECT 26.78 0.105 26.98 1.34 ;
        RECT 27.29 0.105 27.49 1.34 ;
        RECT 27.8 0.105 28 1.34 ;
        RECT 28.31 0.105 28.51 1.34 ;
        RECT 28.82 0.105 29.02 1.34 ;
        RECT 29.42 0.105 29.62 1.34 ;
        RECT 30.41 0.105 30.61 1.34 ;
        RECT 31.43 0.105 31.63 1.34 ;
        RECT 33.53 0.105 33.73 1.34 ;
        RECT 34.04 0.105 34.24 1.34 ;
        RECT 34.55 0.105 34.75 1.34 ;
        RECT 35.06 0.105 35.26 1.34 ;
        RECT 36.65 0.105 36.85 1.34 ;
        RECT 37.67 0.105 37.87 1.34 ;
        RECT 39.26 0.105 39.46 1.34 ;
        RECT 39.77 0.105 39.97 1.34 ;
        RECT 40.28 0.105 40.48 1.34 ;
        RECT 40.79 0.105 40.99 1.34 ;
        RECT 41.3 0.105 41.5 1.34 ;
        RECT 0.38 2.44 0.58 3.675 ;
        RECT 0.86 2.44 1.06 3.675 ;
        RECT 1.88 2.44 2.08 3.675 ;
        RECT 2.9 2.44 3.1 3.675 ;
        RECT 3.5 2.44 3.7 3.675 ;
        RECT 3.98 2.44 4.18 3.675 ;
        RECT 5 2.44 5.2 3.675 ;
        RECT 6.02 2.44 6.22 3.675 ;
        RECT 7.1 2.44 7.3 3.675 ;
        RECT 8.12 2.44 8.32 3.675 ;
        RECT 9.14 2.44 9.34 3.675 ;
        RECT 10.22 2.44 10.42 3.675 ;
        RECT 11.24 2.44 11.44 3.675 ;
        RECT 12.26 2.44 12.46 3.675 ;
        RECT 26.3 2.44 26.5 3.675 ;
        RECT 30.92 2.44 31.12 3.675 ;
        RECT 31.94 2.44 32.14 3.675 ;
        RECT 32.54 2.44 32.74 3.675 ;
        RECT 35.66 2.44 35.86 3.675 ;
        RECT 36.14 2.44 36.34 3.675 ;
        RECT 37.16 2.44 37.36 3.675 ;
        RECT 38.18 2.44 38.38 3.675 ;
        RECT 38.78 2.44 38.98 3.675 ;
      LAYER Metal3 ;
        RECT 1.325 0.15 15.625 0.35 ;
        RECT 26.735 0.15 41.035 0.35 ;
        RECT 7.565 0.56 20.665 0.76 ;
        RECT 21.455 0.56 34.795 0.76 ;
        RECT 13.805 0.97 20.155 1.17 ;
        RECT 21.965 0.97 28.555 1.17 ;
        RECT 29.375 0.97 41.545 1.17 ;
        RECT 0.335 2.485 39.025 2.685 ;
        RECT 0.815 2.895 35.905 3.095 ;
        RECT 12.815 3.305 26.545 3.505 ;
        RECT 29.855 3.305 38.425 3.505 ;
      LAYER Via1 ;
        RECT 1.375 0.565 1.565 0.755 ;
        RECT 2.395 0.565 2.585 0.755 ;
        RECT 4.495 0.565 4.685 0.755 ;
        RECT 5.515 0.565 5.705 0.755 ;
        RECT 13.345 0.565 13.535 0.755 ;
        RECT 13.855 0.565 14.045 0.755 ;
        RECT 14.365 0.565 14.555 0.755 ;
        RECT 14.875 0.565 15.065 0.755 ;
        RECT 15.385 0.565 15.575 0.755 ;
        RECT 15.895 0.565 16.085 0.755 ;
        RECT 17.655 0.565 17.845 0.755 ;
        RECT 18.895 0.565 19.085 0.755 ;
        RECT 19.915 0.565 20.105 0.755 ;
        RECT 22.015 0.565 22.205 0.755 ;
        RECT 23.035 0.565 23.225 0.755 ;
        RECT 24.055 0.565 24.245 0.755 ;
        RECT 25.815 0.565 26.005 0.755 ;
        RECT 26.785 0.565 26.975 0.755 ;
        RECT 27.295 0.565 27.485 0.755 ;
        RECT 27.805 0.565 27.995 0.755 ;
        RECT 28.315 0.565 28.505 0.755 ;
        RECT 28.825 0.565 29.015 0.755 ;
        RECT 29.425 0.565 29.615 0.755 ;
        RECT 33.025 0.565 33.215 0.755 ;
        RECT 34.045 0.565 34.235 0.755 ;
        RECT 35.065 0.565 35.255 0.755 ;
        RECT 36.655 0.565 36.845 0.755 ;
        RECT 37.675 0.565 37.865 0.755 ;
        RECT 39.265 0.565 39.455 0.755 ;
        RECT 39.775 0.565 39.965 0.755 ;
        RECT 40.285 0.565 40.475 0.755 ;
        RECT 40.795 0.565 40.985 0.755 ;
        RECT 41.305 0.565 41.495 0.755 ;
        RECT 7.615 0.975 7.805 1.165 ;
        RECT 8.635 0.975 8.825 1.165 ;
        RECT 10.735 0.975 10.925 1.165 ;
        RECT 11.755 0.975 11.945 1.165 ;
        RECT 18.385 0.975 18.575 1.165 ;
        RECT 19.405 0.975 19.595 1.165 ;
        RECT 20.425 0.975 20.615 1.165 ;
        RECT 21.505 0.975 21.695 1.165 ;
        RECT 22.525 0.975 22.715 1.165 ;
        RECT 23.545 0.975 23.735 1.165 ;
        RECT 30.415 0.975 30.605 1.165 ;
        RECT 31.435 0.975 31.625 1.165 ;
        RECT 33.535 0.975 33.725 1.165 ;
        RECT 34.555 0.975 34.745 1.165 ;
        RECT 16.775 1.555 16.965 1.745 ;
        RECT 24.935 1.555 25.125 1.745 ;
        RECT 1.375 2.035 1.565 2.225 ;
        RECT 4.495 2.035 4.685 2.225 ;
        RECT 30.415 2.035 30.605 2.225 ;
        RECT 33.535 2.035 33.725 2.225 ;
        RECT 0.865 2.49 1.055 2.68 ;
        RECT 1.885 2.49 2.075 2.68 ;
        RECT 2.905 2.49 3.095 2.68 ;
        RECT 3.505 2.49 3.695 2.68 ;
        RECT 7.105 2.49 7.295 2.68 ;
        RECT 8.125 2.49 8.315 2.68 ;
        RECT 9.145 2.49 9.335 2.68 ;
        RECT 12.865 2.49 13.055 2.68 ;
        RECT 26.305 2.49 26.495 2.68 ;
        RECT 29.905 2.49 30.095 2.68 ;
        RECT 30.925 2.49 31.115 2.68 ;
        RECT 31.945 2.49 32.135 2.68 ;
        RECT 32.545 2.49 32.735 2.68 ;
        RECT 35.665 2.49 35.855 2.68 ;
        RECT 36.145 2.49 36.335 2.68 ;
        RECT 37.165 2.49 37.355 2.68 ;
        RECT 38.185 2.49 38.375 2.68 ;
        RECT 0.385 2.9 0.575 3.09 ;
        RECT 3.985 2.9 4.175 3.09 ;
        RECT 5.005 2.9 5.195 3.09 ;
        RECT 6.025 2.9 6.215 3.09 ;
        RECT 10.225 2.9 10.415 3.09 ;
        RECT 11.245 2.9 11.435 3.09 ;
        RECT 12.265 2.9 12.455 3.09 ;
        RECT 38.785 2.9 38.975 3.09 ;
      LAYER Via2 ;
        RECT 1.375 0.155 1.565 0.345 ;
        RECT 2.395 0.155 2.585 0.345 ;
        RECT 4.495 0.155 4.685 0.345 ;
        RECT 5.515 0.155 5.705 0.345 ;
        RECT 13.345 0.155 13.535 0.345 ;
        RECT 14.365 0.155 14.555 0.345 ;
        RECT 15.385 0.155 15.575 0.345 ;
        RECT 26.785 0.155 26.975 0.345 ;
        RECT 27.805 0.155 27.995 0.345 ;
        RECT 28.825 0.155 29.015 0.345 ;
        RECT 36.655 0.155 36.845 0.345 ;
        RECT 37.675 0.155 37.865 0.345 ;
        RECT 39.775 0.155 39.965 0.345 ;
        RECT 40.795 0.155 40.985 0.345 ;
        RECT 7.615 0.565 7.805 0.755 ;
        RECT 8.635 0.565 8.825 0.755 ;
        RECT 10.735 0.565 10.925 0.755 ;
        RECT 11.755 0.565 11.945 0.755 ;
        RECT 18.385 0.565 18.575 0.755 ;
        RECT 19.405 0.565 19.595 0.755 ;
        RECT 20.425 0.565 20.615 0.755 ;
        RECT 21.505 0.565 21.695 0.755 ;
        RECT 22.525 0.565 22.715 0.755 ;
        RECT 23.545 0.565 23.735 0.755 ;
        RECT 30.415 0.565 30.605 0.755 ;
        RECT 31.435 0.565 31.625 0.755 ;
        RECT 33.535 0.565 33.725 0.755 ;
        RECT 34.555 0.565 34.745 0.755 ;
        RECT 13.855 0.975 14.045 1.165 ;
        RECT 14.875 0.975 15.065 1.165 ;
        RECT 15.895 0.975 16.085 1.165 ;
        RECT 17.655 0.975 17.845 1.165 ;
        RECT 18.895 0.975 19.085 1.165 ;
        RECT 19.915 0.975 20.105 1.165 ;
        RECT 22.015 0.975 22.205 1.165 ;
        RECT 23.035 0.975 23.225 1.165 ;
        RECT 24.055 0.975 24.245 1.165 ;
        RECT 25.815 0.975 26.005 1.165 ;
        RECT 27.295 0.975 27.485 1.165 ;
        RECT 28.315 0.975 28.505 1.165 ;
        RECT 29.425 0.975 29.615 1.165 ;
        RECT 33.025 0.975 33.215 1.165 ;
        RECT 34.045 0.975 34.235 1.165 ;
        RECT 35.065 0.975 35.255 1.165 ;
        RECT 39.265 0.975 39.455 1.165 ;
        RECT 40.285 0.975 40.475 1.165 ;
        RECT 41.305 0.975 41.495 1.165 ;
        RECT 0.385 2.49 0.575 2.68 ;
        RECT 3.985 2.49 4.175 2.68 ;
        RECT 5.005 2.49 5.195 2.68 ;
        RECT 6.025 2.49 6.215 2.68 ;
        RECT 10.225 2.49 10.415 2.68 ;
        RECT 11.245 2.49 11.435 2.68 ;
        RECT 12.265 2.49 12.455 2.68 ;
        RECT 38.785 2.49 38.975 2.68 ;
        RECT 0.865 2.9 1.055 3.09 ;
        RECT 1.885 2.9 2.075 3.09 ;
        RECT 2.905 2.9 3.095 3.09 ;
        RECT 3.505 2.9 3.695 3.09 ;
        RECT 7.105 2.9 7.295 3.09 ;
        RECT 8.125 2.9 8.315 3.09 ;
        RECT 9.145 2.9 9.335 3.09 ;
        RECT 35.665 2.9 35.855 3.09 ;
        RECT 12.865 3.31 13.055 3.5 ;
        RECT 26.305 3.31 26.495 3.5 ;
        RECT 29.905 3.31 30.095 3.5 ;
        RECT 30.925 3.31 31.115 3.5 ;
        RECT 31.945 3.31 32.135 3.5 ;
        RECT 32.545 3.31 32.735 3.5 ;
        RECT 36.145 3.31 36.335 3.5 ;
        RECT 37.165 3.31 37.355 3.5 ;
        RECT 38.185 3.31 38.375 3.5 ;
  END
END mcml_dff_x1

END LIBRARY
