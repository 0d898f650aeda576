VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_maj3_x2
  CLASS BLOCK ;
  FOREIGN mcml_maj3_x2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 68.64 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 68.64 0.22 ;
        RECT 25.79 0.22 25.95 1.34 ;
        RECT 27.55 0.22 27.71 1.34 ;
        RECT 50.03 0.22 50.19 1.34 ;
        RECT 51.79 0.22 51.95 1.34 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.91 2.44 1.07 3.56 ;
        RECT 1.93 2.44 2.09 3.56 ;
        RECT 5.95 2.44 6.11 3.56 ;
        RECT 6.97 2.44 7.13 3.56 ;
        RECT 34.99 2.44 35.15 3.56 ;
        RECT 36.01 2.44 36.17 3.56 ;
        RECT 40.03 2.44 40.19 3.56 ;
        RECT 41.05 2.44 41.21 3.56 ;
        RECT 0 3.56 68.64 4 ;
    END
  END VDD
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.935 0.44 5.145 3.34 ;
    END
  END B
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.775 0.44 14.985 3.34 ;
    END
  END BN
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.815 0.44 20.025 3.34 ;
      LAYER Metal2 ;
        RECT 19.82 2.44 20.02 3.675 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 28.935 0.44 29.145 3.34 ;
      LAYER Metal2 ;
        RECT 28.94 0.105 29.14 1.34 ;
    END
  END AN
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 34.48 0.44 34.64 0.515 ;
        RECT 34.455 0.515 34.665 0.805 ;
        RECT 34.48 0.805 34.64 3.34 ;
      LAYER Metal2 ;
        RECT 34.46 0.105 34.66 1.34 ;
    END
  END ZN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 39.52 0.44 39.68 2.44 ;
        RECT 39.495 2.44 39.705 2.73 ;
        RECT 39.52 2.73 39.68 3.34 ;
      LAYER Metal2 ;
        RECT 39.5 2.44 39.7 3.675 ;
    END
  END Z
  PIN CN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 58.215 0.44 58.425 3.34 ;
    END
  END CN
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 63.255 0.44 63.465 3.34 ;
    END
  END C
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 25.695 1.52 26.045 1.78 ;
        RECT 27.455 1.52 27.805 1.78 ;
        RECT 49.935 1.52 50.285 1.78 ;
        RECT 51.695 1.52 52.045 1.78 ;
      LAYER Metal2 ;
        RECT 0 1.55 68.64 1.75 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 2 1.165 2.26 ;
        RECT 1.835 2 2.185 2.26 ;
        RECT 5.855 2 6.205 2.26 ;
        RECT 6.875 2 7.225 2.26 ;
        RECT 34.895 2 35.245 2.26 ;
        RECT 35.915 2 36.265 2.26 ;
        RECT 39.935 2 40.285 2.26 ;
        RECT 40.955 2 41.305 2.26 ;
      LAYER Metal2 ;
        RECT 0 2.03 68.64 2.23 ;
    END
  END RFP
  OBS
      LAYER Metal1 ;
        RECT 0.4 0.44 0.56 2.85 ;
        RECT 0.91 0.44 1.07 0.925 ;
        RECT 1.42 0.44 1.58 2.85 ;
        RECT 1.93 0.44 2.09 0.925 ;
        RECT 2.44 0.44 2.6 2.85 ;
        RECT 2.95 0.44 3.11 0.925 ;
        RECT 3.46 0.44 3.62 2.85 ;
        RECT 3.97 0.44 4.13 0.925 ;
        RECT 4.48 0.44 4.64 2.85 ;
        RECT 5.44 0.44 5.6 2.44 ;
        RECT 5.95 0.44 6.11 0.515 ;
        RECT 6.46 0.44 6.62 2.44 ;
        RECT 6.97 0.44 7.13 0.515 ;
        RECT 7.48 0.44 7.64 2.44 ;
        RECT 7.99 0.44 8.15 0.515 ;
        RECT 8.5 0.44 8.66 2.44 ;
        RECT 9.01 0.44 9.17 0.515 ;
        RECT 9.52 0.44 9.68 2.44 ;
        RECT 10.24 0.44 10.4 2.44 ;
        RECT 10.75 0.44 10.91 0.925 ;
        RECT 11.26 0.44 11.42 2.44 ;
        RECT 11.77 0.44 11.93 0.925 ;
        RECT 12.28 0.44 12.44 2.44 ;
        RECT 12.79 0.44 12.95 0.925 ;
        RECT 13.3 0.44 13.46 2.44 ;
        RECT 13.81 0.44 13.97 0.925 ;
        RECT 14.32 0.44 14.48 2.44 ;
        RECT 15.28 0.44 15.44 2.85 ;
        RECT 15.79 0.44 15.95 0.515 ;
        RECT 16.3 0.44 16.46 2.85 ;
        RECT 16.81 0.44 16.97 0.515 ;
        RECT 17.32 0.44 17.48 2.85 ;
        RECT 17.83 0.44 17.99 0.515 ;
        RECT 18.34 0.44 18.5 2.85 ;
        RECT 18.85 0.44 19.01 0.515 ;
        RECT 19.36 0.44 19.52 2.85 ;
        RECT 20.32 0.44 20.48 0.925 ;
        RECT 20.83 0.44 20.99 0.515 ;
        RECT 21.34 0.44 21.5 0.925 ;
        RECT 21.85 0.44 22.01 0.515 ;
        RECT 22.36 0.44 22.52 0.925 ;
        RECT 22.87 0.44 23.03 0.515 ;
        RECT 23.38 0.44 23.54 0.925 ;
        RECT 23.89 0.44 24.05 0.515 ;
        RECT 24.4 0.44 24.56 0.925 ;
        RECT 24.91 0.44 25.07 0.515 ;
        RECT 26.67 0.44 26.83 0.515 ;
        RECT 28.43 0.44 28.59 0.515 ;
        RECT 29.44 0.44 29.6 0.515 ;
        RECT 29.95 0.44 30.11 0.515 ;
        RECT 30.46 0.44 30.62 0.515 ;
        RECT 30.97 0.44 31.13 0.515 ;
        RECT 31.48 0.44 31.64 0.515 ;
        RECT 31.99 0.44 32.15 0.515 ;
        RECT 32.5 0.44 32.66 0.515 ;
        RECT 33.01 0.44 33.17 0.515 ;
        RECT 33.52 0.44 33.68 0.515 ;
        RECT 33.975 0.44 34.185 3.34 ;
        RECT 34.99 0.44 35.15 0.515 ;
        RECT 35.5 0.44 35.66 0.515 ;
        RECT 36.01 0.44 36.17 0.515 ;
        RECT 36.52 0.44 36.68 0.515 ;
        RECT 37.03 0.44 37.19 0.515 ;
        RECT 37.54 0.44 37.7 0.515 ;
        RECT 38.05 0.44 38.21 0.515 ;
        RECT 38.56 0.44 38.72 0.515 ;
        RECT 39.015 0.44 39.225 3.34 ;
        RECT 40.03 0.44 40.19 0.515 ;
        RECT 40.54 0.44 40.7 2.44 ;
        RECT 41.05 0.44 41.21 0.515 ;
        RECT 41.56 0.44 41.72 2.44 ;
        RECT 42.07 0.44 42.23 0.515 ;
        RECT 42.58 0.44 42.74 2.44 ;
        RECT 43.09 0.44 43.25 0.515 ;
        RECT 43.6 0.44 43.76 2.44 ;
        RECT 44.055 0.44 44.265 3.34 ;
        RECT 44.56 0.44 44.72 0.515 ;
        RECT 45.07 0.44 45.23 0.925 ;
        RECT 45.58 0.44 45.74 0.515 ;
        RECT 46.09 0.44 46.25 0.925 ;
        RECT 46.6 0.44 46.76 0.515 ;
        RECT 47.11 0.44 47.27 0.925 ;
        RECT 47.62 0.44 47.78 0.515 ;
        RECT 48.13 0.44 48.29 0.925 ;
        RECT 48.64 0.44 48.8 0.515 ;
        RECT 49.15 0.44 49.31 0.925 ;
        RECT 50.91 0.44 51.07 0.925 ;
        RECT 52.67 0.44 52.83 0.925 ;
        RECT 53.175 0.44 53.385 3.34 ;
        RECT 53.68 0.44 53.84 0.515 ;
        RECT 54.19 0.44 54.35 0.925 ;
        RECT 54.7 0.44 54.86 0.515 ;
        RECT 55.21 0.44 55.37 0.925 ;
        RECT 55.72 0.44 55.88 0.515 ;
        RECT 56.23 0.44 56.39 0.925 ;
        RECT 56.74 0.44 56.9 0.515 ;
        RECT 57.25 0.44 57.41 0.925 ;
        RECT 57.76 0.44 57.92 0.515 ;
        RECT 58.72 0.44 58.88 2.44 ;
        RECT 59.23 0.44 59.39 0.515 ;
        RECT 59.74 0.44 59.9 2.44 ;
        RECT 60.25 0.44 60.41 0.515 ;
        RECT 60.76 0.44 60.92 2.44 ;
        RECT 61.27 0.44 61.43 0.515 ;
        RECT 61.78 0.44 61.94 2.44 ;
        RECT 62.29 0.44 62.45 0.515 ;
        RECT 62.8 0.44 62.96 2.44 ;
        RECT 63.76 0.44 63.92 0.515 ;
        RECT 64.27 0.44 64.43 0.515 ;
        RECT 64.78 0.44 64.94 0.515 ;
        RECT 65.29 0.44 65.45 0.515 ;
        RECT 65.8 0.44 65.96 0.515 ;
        RECT 66.31 0.44 66.47 0.515 ;
        RECT 66.82 0.44 66.98 0.515 ;
        RECT 67.33 0.44 67.49 0.515 ;
        RECT 67.84 0.44 68 0.515 ;
        RECT 5.925 0.515 6.135 0.805 ;
        RECT 6.945 0.515 7.155 0.805 ;
        RECT 7.965 0.515 8.175 0.805 ;
        RECT 8.985 0.515 9.195 0.805 ;
        RECT 15.765 0.515 15.975 0.805 ;
        RECT 16.785 0.515 16.995 0.805 ;
        RECT 17.805 0.515 18.015 0.805 ;
        RECT 18.825 0.515 19.035 0.805 ;
        RECT 20.805 0.515 21.015 0.805 ;
        RECT 21.825 0.515 22.035 0.805 ;
        RECT 22.845 0.515 23.055 0.805 ;
        RECT 23.865 0.515 24.075 0.805 ;
        RECT 24.885 0.515 25.095 0.805 ;
        RECT 26.645 0.515 26.855 0.805 ;
        RECT 28.405 0.515 28.615 0.805 ;
        RECT 29.415 0.515 29.625 0.805 ;
        RECT 29.925 0.515 30.135 0.805 ;
        RECT 30.435 0.515 30.645 0.805 ;
        RECT 30.945 0.515 31.155 0.805 ;
        RECT 31.455 0.515 31.665 0.805 ;
        RECT 31.965 0.515 32.175 0.805 ;
        RECT 32.475 0.515 32.685 0.805 ;
        RECT 32.985 0.515 33.195 0.805 ;
        RECT 33.495 0.515 33.705 0.805 ;
        RECT 34.965 0.515 35.175 0.805 ;
        RECT 35.475 0.515 35.685 0.805 ;
        RECT 35.985 0.515 36.195 0.805 ;
        RECT 36.495 0.515 36.705 0.805 ;
        RECT 37.005 0.515 37.215 0.805 ;
        RECT 37.515 0.515 37.725 0.805 ;
        RECT 38.025 0.515 38.235 0.805 ;
        RECT 38.535 0.515 38.745 0.805 ;
        RECT 40.005 0.515 40.215 0.805 ;
        RECT 41.025 0.515 41.235 0.805 ;
        RECT 42.045 0.515 42.255 0.805 ;
        RECT 43.065 0.515 43.275 0.805 ;
        RECT 44.535 0.515 44.745 0.805 ;
        RECT 45.555 0.515 45.765 0.805 ;
        RECT 46.575 0.515 46.785 0.805 ;
        RECT 47.595 0.515 47.805 0.805 ;
        RECT 48.615 0.515 48.825 0.805 ;
        RECT 53.655 0.515 53.865 0.805 ;
        RECT 54.675 0.515 54.885 0.805 ;
        RECT 55.695 0.515 55.905 0.805 ;
        RECT 56.715 0.515 56.925 0.805 ;
        RECT 57.735 0.515 57.945 0.805 ;
        RECT 59.205 0.515 59.415 0.805 ;
        RECT 60.225 0.515 60.435 0.805 ;
        RECT 61.245 0.515 61.455 0.805 ;
        RECT 62.265 0.515 62.475 0.805 ;
        RECT 63.735 0.515 63.945 0.805 ;
        RECT 64.245 0.515 64.455 0.805 ;
        RECT 64.755 0.515 64.965 0.805 ;
        RECT 65.265 0.515 65.475 0.805 ;
        RECT 65.775 0.515 65.985 0.805 ;
        RECT 66.285 0.515 66.495 0.805 ;
        RECT 66.795 0.515 67.005 0.805 ;
        RECT 67.305 0.515 67.515 0.805 ;
        RECT 67.815 0.515 68.025 0.805 ;
        RECT 5.95 0.805 6.11 1.34 ;
        RECT 6.97 0.805 7.13 1.34 ;
        RECT 7.99 0.805 8.15 1.34 ;
        RECT 9.01 0.805 9.17 1.34 ;
        RECT 15.79 0.805 15.95 1.34 ;
        RECT 16.81 0.805 16.97 1.34 ;
        RECT 17.83 0.805 17.99 1.34 ;
        RECT 18.85 0.805 19.01 1.34 ;
        RECT 20.83 0.805 20.99 1.34 ;
        RECT 21.85 0.805 22.01 1.34 ;
        RECT 22.87 0.805 23.03 1.34 ;
        RECT 23.89 0.805 24.05 1.34 ;
        RECT 24.91 0.805 25.07 1.34 ;
        RECT 26.67 0.805 26.83 1.34 ;
        RECT 28.43 0.805 28.59 1.34 ;
        RECT 29.44 0.805 29.6 1.34 ;
        RECT 29.95 0.805 30.11 1.34 ;
        RECT 30.46 0.805 30.62 1.34 ;
        RECT 30.97 0.805 31.13 1.34 ;
        RECT 31.48 0.805 31.64 1.34 ;
        RECT 31.99 0.805 32.15 1.34 ;
        RECT 32.5 0.805 32.66 1.34 ;
        RECT 33.01 0.805 33.17 1.34 ;
        RECT 33.52 0.805 33.68 1.34 ;
        RECT 34.99 0.805 35.15 1.34 ;
        RECT 35.5 0.805 35.66 3.34 ;
        RECT 36.01 0.805 36.17 1.34 ;
        RECT 36.52 0.805 36.68 3.34 ;
        RECT 37.03 0.805 37.19 1.34 ;
        RECT 37.54 0.805 37.7 3.34 ;
        RECT 38.05 0.805 38.21 1.34 ;
        RECT 38.56 0.805 38.72 3.34 ;
        RECT 40.03 0.805 40.19 1.34 ;
        RECT 41.05 0.805 41.21 1.34 ;
        RECT 42.07 0.805 42.23 1.34 ;
        RECT 43.09 0.805 43.25 1.34 ;
        RECT 44.56 0.805 44.72 1.34 ;
        RECT 45.58 0.805 45.74 1.34 ;
        RECT 46.6 0.805 46.76 1.34 ;
        RECT 47.62 0.805 47.78 1.34 ;
        RECT 48.64 0.805 48.8 1.34 ;
        RECT 53.68 0.805 53.84 1.34 ;
        RECT 54.7 0.805 54.86 1.34 ;
        RECT 55.72 0.805 55.88 1.34 ;
        RECT 56.74 0.805 56.9 1.34 ;
        RECT 57.76 0.805 57.92 1.34 ;
        RECT 59.23 0.805 59.39 1.34 ;
        RECT 60.25 0.805 60.41 1.34 ;
        RECT 61.27 0.805 61.43 1.34 ;
        RECT 62.29 0.805 62.45 1.34 ;
        RECT 63.76 0.805 63.92 3.34 ;
        RECT 64.27 0.805 64.43 1.34 ;
        RECT 64.78 0.805 64.94 3.34 ;
        RECT 65.29 0.805 65.45 1.34 ;
        RECT 65.8 0.805 65.96 3.34 ;
        RECT 66.31 0.805 66.47 1.34 ;
        RECT 66.82 0.805 66.98 3.34 ;
        RECT 67.33 0.805 67.49 1.34 ;
        RECT 67.84 0.805 68 3.34 ;
        RECT 0.885 0.925 1.095 1.215 ;
        RECT 1.905 0.925 2.115 1.215 ;
        RECT 2.925 0.925 3.135 1.215 ;
        RECT 3.945 0.925 4.155 1.215 ;
        RECT 10.725 0.925 10.935 1.215 ;
        RECT 11.745 0.925 11.955 1.215 ;
        RECT 12.765 0.925 12.975 1.215 ;
        RECT 13.785 0.925 13.995 1.215 ;
        RECT 20.295 0.925 20.505 1.215 ;
        RECT 21.315 0.925 21.525 1.215 ;
        RECT 22.335 0.925 22.545 1.215 ;
        RECT 23.355 0.925 23.565 1.215 ;
        RECT 24.375 0.925 24.585 1.215 ;
        RECT 45.045 0.925 45.255 1.215 ;
        RECT 46.065 0.925 46.275 1.215 ;
        RECT 47.085 0.925 47.295 1.215 ;
        RECT 48.105 0.925 48.315 1.215 ;
        RECT 49.125 0.925 49.335 1.215 ;
        RECT 50.885 0.925 51.095 1.215 ;
        RECT 52.645 0.925 52.855 1.215 ;
        RECT 54.165 0.925 54.375 1.215 ;
        RECT 55.185 0.925 55.395 1.215 ;
        RECT 56.205 0.925 56.415 1.215 ;
        RECT 57.225 0.925 57.435 1.215 ;
        RECT 0.91 1.215 1.07 1.34 ;
        RECT 1.93 1.215 2.09 1.34 ;
        RECT 2.95 1.215 3.11 1.34 ;
        RECT 3.97 1.215 4.13 1.34 ;
        RECT 10.75 1.215 10.91 1.34 ;
        RECT 11.77 1.215 11.93 1.34 ;
        RECT 12.79 1.215 12.95 1.34 ;
        RECT 13.81 1.215 13.97 1.34 ;
        RECT 20.32 1.215 20.48 1.34 ;
        RECT 21.34 1.215 21.5 1.34 ;
        RECT 22.36 1.215 22.52 1.34 ;
        RECT 23.38 1.215 23.54 1.34 ;
        RECT 24.4 1.215 24.56 1.34 ;
        RECT 45.07 1.215 45.23 1.34 ;
        RECT 46.09 1.215 46.25 1.34 ;
        RECT 47.11 1.215 47.27 1.34 ;
        RECT 48.13 1.215 48.29 1.34 ;
        RECT 49.15 1.215 49.31 1.34 ;
        RECT 50.91 1.215 51.07 1.34 ;
        RECT 52.67 1.215 52.83 1.34 ;
        RECT 54.19 1.215 54.35 1.34 ;
        RECT 55.21 1.215 55.37 1.34 ;
        RECT 56.23 1.215 56.39 1.34 ;
        RECT 57.25 1.215 57.41 1.34 ;
        RECT 5.415 2.44 5.625 2.73 ;
        RECT 6.435 2.44 6.645 2.73 ;
        RECT 7.455 2.44 7.665 2.73 ;
        RECT 8.475 2.44 8.685 2.73 ;
        RECT 9.495 2.44 9.705 2.73 ;
        RECT 10.215 2.44 10.425 2.73 ;
        RECT 11.235 2.44 11.445 2.73 ;
        RECT 12.255 2.44 12.465 2.73 ;
        RECT 13.275 2.44 13.485 2.73 ;
        RECT 14.295 2.44 14.505 2.73 ;
        RECT 40.515 2.44 40.725 2.73 ;
        RECT 41.535 2.44 41.745 2.73 ;
        RECT 42.555 2.44 42.765 2.73 ;
        RECT 43.575 2.44 43.785 2.73 ;
        RECT 58.695 2.44 58.905 2.73 ;
        RECT 59.715 2.44 59.925 2.73 ;
        RECT 60.735 2.44 60.945 2.73 ;
        RECT 61.755 2.44 61.965 2.73 ;
        RECT 62.775 2.44 62.985 2.73 ;
        RECT 5.44 2.73 5.6 3.34 ;
        RECT 6.46 2.73 6.62 3.34 ;
        RECT 7.48 2.73 7.64 3.34 ;
        RECT 8.5 2.73 8.66 3.34 ;
        RECT 9.52 2.73 9.68 3.34 ;
        RECT 10.24 2.73 10.4 3.34 ;
        RECT 11.26 2.73 11.42 3.34 ;
        RECT 12.28 2.73 12.44 3.34 ;
        RECT 13.3 2.73 13.46 3.34 ;
        RECT 14.32 2.73 14.48 3.34 ;
        RECT 40.54 2.73 40.7 3.34 ;
        RECT 41.56 2.73 41.72 3.34 ;
        RECT 42.58 2.73 42.74 3.34 ;
        RECT 43.6 2.73 43.76 3.34 ;
        RECT 58.72 2.73 58.88 3.34 ;
        RECT 59.74 2.73 59.9 3.34 ;
        RECT 60.76 2.73 60.92 3.34 ;
        RECT 61.78 2.73 61.94 3.34 ;
        RECT 62.8 2.73 62.96 3.34 ;
        RECT 0.375 2.85 0.585 3.14 ;
        RECT 1.395 2.85 1.605 3.14 ;
        RECT 2.415 2.85 2.625 3.14 ;
        RECT 3.435 2.85 3.645 3.14 ;
        RECT 4.455 2.85 4.665 3.14 ;
        RECT 15.255 2.85 15.465 3.14 ;
        RECT 16.275 2.85 16.485 3.14 ;
        RECT 17.295 2.85 17.505 3.14 ;
        RECT 18.315 2.85 18.525 3.14 ;
        RECT 19.335 2.85 19.545 3.14 ;
        RECT 0.4 3.14 0.56 3.34 ;
        RECT 1.42 3.14 1.58 3.34 ;
        RECT 2.44 3.14 2.6 3.34 ;
        RECT 3.46 3.14 3.62 3.34 ;
        RECT 4.48 3.14 4.64 3.34 ;
        RECT 15.28 3.14 15.44 3.34 ;
        RECT 16.3 3.14 16.46 3.34 ;
        RECT 17.32 3.14 17.48 3.34 ;
        RECT 18.34 3.14 18.5 3.34 ;
        RECT 19.36 3.14 19.52 3.34 ;
      LAYER Metal2 ;
        RECT 0.89 0.105 1.09 1.34 ;
        RECT 1.91 0.105 2.11 1.34 ;
        RECT 2.93 0.105 3.13 1.34 ;
        RECT 3.95 0.105 4.15 1.34 ;
        RECT 5.93 0.105 6.13 1.34 ;
        RECT 6.95 0.105 7.15 1.34 ;
        RECT 7.97 0.105 8.17 1.34 ;
        RECT 8.99 0.105 9.19 1.34 ;
        RECT 10.73 0.105 10.93 1.34 ;
        RECT 11.75 0.105 11.95 1.34 ;
        RECT 12.77 0.105 12.97 1.34 ;
        RECT 13.79 0.105 13.99 1.34 ;
        RECT 15.77 0.105 15.97 1.34 ;
        RECT 16.79 0.105 16.99 1.34 ;
        RECT 17.81 0.105 18.01 1.34 ;
        RECT 18.83 0.105 19.03 1.34 ;
        RECT 20.3 0.105 20.5 1.34 ;
        RECT 20.81 0.105 21.01 1.34 ;
        RECT 21.32 0.105 21.52 1.34 ;
        RECT 21.83 0.105 22.03 1.34 ;
        RECT 22.34 0.105 22.54 1.34 ;
        RECT 22.85 0.105 23.05 1.34 ;
        RECT 23.36 0.105 23.56 1.34 ;
        RECT 23.87 0.105 24.07 1.34 ;
        RECT 24.38 0.105 24.58 1.34 ;
        RECT 24.89 0.105 25.09 1.34 ;
        RECT 26.65 0.105 26.85 1.34 ;
        RECT 28.41 0.105 28.61 1.34 ;
        RECT 29.42 0.105 29.62 1.34 ;
        RECT 29.93 0.105 30.13 1.34 ;
        RECT 30.44 0.105 30.64 1.34 ;
        RECT 30.95 0.105 31.15 1.34 ;
        RECT 31.46 0.105 31.66 1.34 ;
        RECT 31.97 0.105 32.17 1.34 ;
        RECT 32.48 0.105 32.68 1.34 ;
        RECT 32.99 0.105 33.19 1.34 ;
        RECT 33.5 0.105 33.7 1.34 ;
        RECT 34.97 0.105 35.17 1.34 ;
        RECT 35.48 0.105 35.68 1.34 ;
        RECT 35.99 0.105 36.19 1.34 ;
        RECT 36.5 0.105 36.7 1.34 ;
        RECT 37.01 0.105 37.21 1.34 ;
        RECT 37.52 0.105 37.72 1.34 ;
        RECT 38.03 0.105 38.23 1.34 ;
        RECT 38.54 0.105 38.74 1.34 ;
        RECT 39.02 0.105 39.22 1.34 ;
        RECT 40.01 0.105 40.21 1.34 ;
        RECT 41.03 0.105 41.23 1.34 ;
        RECT 42.05 0.105 42.25 1.34 ;
        RECT 43.07 0.105 43.27 1.34 ;
        RECT 44.54 0.105 44.74 1.34 ;
        RECT 45.05 0.105 45.25 1.34 ;
        RECT 45.56 0.105 45.76 1.34 ;
        RECT 46.07 0.105 46.27 1.34 ;
        RECT 46.58 0.105 46.78 1.34 ;
        RECT 47.09 0.105 47.29 1.34 ;
        RECT 47.6 0.105 47.8 1.34 ;
        RECT 48.11 0.105 48.31 1.34 ;
        RECT 48.62 0.105 48.82 1.34 ;
        RECT 49.13 0.105 49.33 1.34 ;
        RECT 50.89 0.105 51.09 1.34 ;
        RECT 52.65 0.105 52.85 1.34 ;
        RECT 53.66 0.105 53.86 1.34 ;
        RECT 54.17 0.105 54.37 1.34 ;
        RECT 54.68 0.105 54.88 1.34 ;
        RECT 55.19 0.105 55.39 1.34 ;
        RECT 55.7 0.105 55.9 1.34 ;
        RECT 56.21 0.105 56.41 1.34 ;
        RECT 56.72 0.105 56.92 1.34 ;
        RECT 57.23 0.105 57.43 1.34 ;
        RECT 57.74 0.105 57.94 1.34 ;
        RECT 59.21 0.105 59.41 1.34 ;
        RECT 60.23 0.105 60.43 1.34 ;
        RECT 61.25 0.105 61.45 1.34 ;
        RECT 62.27 0.105 62.47 1.34 ;
        RECT 63.74 0.105 63.94 1.34 ;
        RECT 64.25 0.105 64.45 1.34 ;
        RECT 64.76 0.105 64.96 1.34 ;
        RECT 65.27 0.105 65.47 1.34 ;
        RECT 65.78 0.105 65.98 1.34 ;
        RECT 66.29 0.105 66.49 1.34 ;
        RECT 66.8 0.105 67 1.34 ;
        RECT 67.31 0.105 67.51 1.34 ;
        RECT 67.82 0.105 68.02 1.34 ;
        RECT 0.38 2.44 0.58 3.675 ;
        RECT 1.4 2.44 1.6 3.675 ;
        RECT 2.42 2.44 2.62 3.675 ;
        RECT 3.44 2.44 3.64 3.675 ;
        RECT 4.46 2.44 4.66 3.675 ;
        RECT 5.42 2.44 5.62 3.675 ;
        RECT 6.44 2.44 6.64 3.675 ;
        RECT 7.46 2.44 7.66 3.675 ;
        RECT 8.48 2.44 8.68 3.675 ;
        RECT 9.5 2.44 9.7 3.675 ;
        RECT 10.22 2.44 10.42 3.675 ;
        RECT 11.24 2.44 11.44 3.675 ;
        RECT 12.26 2.44 12.46 3.675 ;
        RECT 13.28 2.44 13.48 3.675 ;
        RECT 14.3 2.44 14.5 3.675 ;
        RECT 15.26 2.44 15.46 3.675 ;
        RECT 16.28 2.44 16.48 3.675 ;
        RECT 17.3 2.44 17.5 3.675 ;
        RECT 18.32 2.44 18.52 3.675 ;
        RECT 19.34 2.44 19.54 3.675 ;
        RECT 33.98 2.44 34.18 3.675 ;
        RECT 40.52 2.44 40.72 3.675 ;
        RECT 41.54 2.44 41.74 3.675 ;
        RECT 42.56 2.44 42.76 3.675 ;
        RECT 43.58 2.44 43.78 3.675 ;
        RECT 44.06 2.44 44.26 3.675 ;
        RECT 53.18 2.44 53.38 3.675 ;
        RECT 58.7 2.44 58.9 3.675 ;
        RECT 59.72 2.44 59.92 3.675 ;
        RECT 60.74 2.44 60.94 3.675 ;
        RECT 61.76 2.44 61.96 3.675 ;
        RECT 62.78 2.44 62.98 3.675 ;
      LAYER Metal3 ;
        RECT 5.885 0.15 33.745 0.35 ;
        RECT 34.925 0.15 48.865 0.35 ;
        RECT 53.615 0.15 67.555 0.35 ;
        RECT 0.845 0.56 24.625 0.76 ;
        RECT 28.895 0.56 39.265 0.76 ;
        RECT 45.005 0.56 57.475 0.76 ;
        RECT 20.765 0.97 33.235 1.17 ;
        RECT 34.415 0.97 68.065 1.17 ;
        RECT 0.335 2.485 53.425 2.685 ;
        RECT 5.375 2.895 44.305 3.095 ;
        RECT 19.775 3.305 34.225 3.505 ;
        RECT 39.455 3.305 63.025 3.505 ;
      LAYER Via1 ;
        RECT 5.935 0.565 6.125 0.755 ;
        RECT 6.955 0.565 7.145 0.755 ;
        RECT 7.975 0.565 8.165 0.755 ;
        RECT 8.995 0.565 9.185 0.755 ;
        RECT 15.775 0.565 15.965 0.755 ;
        RECT 16.795 0.565 16.985 0.755 ;
        RECT 17.815 0.565 18.005 0.755 ;
        RECT 18.835 0.565 19.025 0.755 ;
        RECT 20.815 0.565 21.005 0.755 ;
        RECT 21.835 0.565 22.025 0.755 ;
        RECT 22.855 0.565 23.045 0.755 ;
        RECT 23.875 0.565 24.065 0.755 ;
        RECT 24.895 0.565 25.085 0.755 ;
        RECT 26.655 0.565 26.845 0.755 ;
        RECT 28.415 0.565 28.605 0.755 ;
        RECT 29.425 0.565 29.615 0.755 ;
        RECT 29.935 0.565 30.125 0.755 ;
        RECT 30.445 0.565 30.635 0.755 ;
        RECT 30.955 0.565 31.145 0.755 ;
        RECT 31.465 0.565 31.655 0.755 ;
        RECT 31.975 0.565 32.165 0.755 ;
        RECT 32.485 0.565 32.675 0.755 ;
        RECT 32.995 0.565 33.185 0.755 ;
        RECT 33.505 0.565 33.695 0.755 ;
        RECT 34.465 0.565 34.655 0.755 ;
        RECT 34.975 0.565 35.165 0.755 ;
        RECT 35.485 0.565 35.675 0.755 ;
        RECT 35.995 0.565 36.185 0.755 ;
        RECT 36.505 0.565 36.695 0.755 ;
        RECT 37.015 0.565 37.205 0.755 ;
        RECT 37.525 0.565 37.715 0.755 ;
        RECT 38.035 0.565 38.225 0.755 ;
        RECT 38.545 0.565 38.735 0.755 ;
        RECT 40.015 0.565 40.205 0.755 ;
        RECT 41.035 0.565 41.225 0.755 ;
        RECT 42.055 0.565 42.245 0.755 ;
        RECT 43.075 0.565 43.265 0.755 ;
        RECT 44.545 0.565 44.735 0.755 ;
        RECT 45.565 0.565 45.755 0.755 ;
        RECT 46.585 0.565 46.775 0.755 ;
        RECT 47.605 0.565 47.795 0.755 ;
        RECT 48.625 0.565 48.815 0.755 ;
        RECT 53.665 0.565 53.855 0.755 ;
        RECT 54.685 0.565 54.875 0.755 ;
        RECT 55.705 0.565 55.895 0.755 ;
        RECT 56.725 0.565 56.915 0.755 ;
        RECT 57.745 0.565 57.935 0.755 ;
        RECT 59.215 0.565 59.405 0.755 ;
        RECT 60.235 0.565 60.425 0.755 ;
        RECT 61.255 0.565 61.445 0.755 ;
        RECT 62.275 0.565 62.465 0.755 ;
        RECT 63.745 0.565 63.935 0.755 ;
        RECT 64.255 0.565 64.445 0.755 ;
        RECT 64.765 0.565 64.955 0.755 ;
        RECT 65.275 0.565 65.465 0.755 ;
        RECT 65.785 0.565 65.975 0.755 ;
        RECT 66.295 0.565 66.485 0.755 ;
        RECT 66.805 0.565 66.995 0.755 ;
        RECT 67.315 0.565 67.505 0.755 ;
        RECT 67.825 0.565 68.015 0.755 ;
        RECT 0.895 0.975 1.085 1.165 ;
        RECT 1.915 0.975 2.105 1.165 ;
        RECT 2.935 0.975 3.125 1.165 ;
        RECT 3.955 0.975 4.145 1.165 ;
        RECT 10.735 0.975 10.925 1.165 ;
        RECT 11.755 0.975 11.945 1.165 ;
        RECT 12.775 0.975 12.965 1.165 ;
        RECT 13.795 0.975 13.985 1.165 ;
        RECT 20.305 0.975 20.495 1.165 ;
        RECT 21.325 0.975 21.515 1.165 ;
        RECT 22.345 0.975 22.535 1.165 ;
        RECT 23.365 0.975 23.555 1.165 ;
        RECT 24.385 0.975 24.575 1.165 ;
        RECT 28.945 0.975 29.135 1.165 ;
        RECT 39.025 0.975 39.215 1.165 ;
        RECT 45.055 0.975 45.245 1.165 ;
        RECT 46.075 0.975 46.265 1.165 ;
        RECT 47.095 0.975 47.285 1.165 ;
        RECT 48.115 0.975 48.305 1.165 ;
        RECT 49.135 0.975 49.325 1.165 ;
        RECT 50.895 0.975 51.085 1.165 ;
        RECT 52.655 0.975 52.845 1.165 ;
        RECT 54.175 0.975 54.365 1.165 ;
        RECT 55.195 0.975 55.385 1.165 ;
        RECT 56.215 0.975 56.405 1.165 ;
        RECT 57.235 0.975 57.425 1.165 ;
        RECT 25.775 1.555 25.965 1.745 ;
        RECT 27.535 1.555 27.725 1.745 ;
        RECT 50.015 1.555 50.205 1.745 ;
        RECT 51.775 1.555 51.965 1.745 ;
        RECT 0.895 2.035 1.085 2.225 ;
        RECT 1.915 2.035 2.105 2.225 ;
        RECT 5.935 2.035 6.125 2.225 ;
        RECT 6.955 2.035 7.145 2.225 ;
        RECT 34.975 2.035 35.165 2.225 ;
        RECT 35.995 2.035 36.185 2.225 ;
        RECT 40.015 2.035 40.205 2.225 ;
        RECT 41.035 2.035 41.225 2.225 ;
        RECT 5.425 2.49 5.615 2.68 ;
        RECT 6.445 2.49 6.635 2.68 ;
        RECT 7.465 2.49 7.655 2.68 ;
        RECT 8.485 2.49 8.675 2.68 ;
        RECT 9.505 2.49 9.695 2.68 ;
        RECT 10.225 2.49 10.415 2.68 ;
        RECT 11.245 2.49 11.435 2.68 ;
        RECT 12.265 2.49 12.455 2.68 ;
        RECT 13.285 2.49 13.475 2.68 ;
        RECT 14.305 2.49 14.495 2.68 ;
        RECT 19.825 2.49 20.015 2.68 ;
        RECT 33.985 2.49 34.175 2.68 ;
        RECT 39.505 2.49 39.695 2.68 ;
        RECT 40.525 2.49 40.715 2.68 ;
        RECT 41.545 2.49 41.735 2.68 ;
        RECT 42.565 2.49 42.755 2.68 ;
        RECT 43.585 2.49 43.775 2.68 ;
        RECT 44.065 2.49 44.255 2.68 ;
        RECT 58.705 2.49 58.895 2.68 ;
        RECT 59.725 2.49 59.915 2.68 ;
        RECT 60.745 2.49 60.935 2.68 ;
        RECT 61.765 2.49 61.955 2.68 ;
        RECT 62.785 2.49 62.975 2.68 ;
        RECT 0.385 2.9 0.575 3.09 ;
        RECT 1.405 2.9 1.595 3.09 ;
        RECT 2.425 2.9 2.615 3.09 ;
        RECT 3.445 2.9 3.635 3.09 ;
        RECT 4.465 2.9 4.655 3.09 ;
        RECT 15.265 2.9 15.455 3.09 ;
        RECT 16.285 2.9 16.475 3.09 ;
        RECT 17.305 2.9 17.495 3.09 ;
        RECT 18.325 2.9 18.515 3.09 ;
        RECT 19.345 2.9 19.535 3.09 ;
        RECT 53.185 2.9 53.375 3.09 ;
      LAYER Via2 ;
        RECT 5.935 0.155 6.125 0.345 ;
        RECT 6.955 0.155 7.145 0.345 ;
        RECT 7.975 0.155 8.165 0.345 ;
        RECT 8.995 0.155 9.185 0.345 ;
        RECT 15.775 0.155 15.965 0.345 ;
        RECT 16.795 0.155 16.985 0.345 ;
        RECT 17.815 0.155 18.005 0.345 ;
        RECT 18.835 0.155 19.025 0.345 ;
        RECT 29.425 0.155 29.615 0.345 ;
        RECT 30.445 0.155 30.635 0.345 ;
        RECT 31.465 0.155 31.655 0.345 ;
        RECT 32.485 0.155 32.675 0.345 ;
        RECT 33.505 0.155 33.695 0.345 ;
        RECT 34.975 0.155 35.165 0.345 ;
        RECT 35.995 0.155 36.185 0.345 ;
        RECT 37.015 0.155 37.205 0.345 ;
        RECT 38.035 0.155 38.225 0.345 ;
        RECT 40.015 0.155 40.205 0.345 ;
        RECT 41.035 0.155 41.225 0.345 ;
        RECT 42.055 0.155 42.245 0.345 ;
        RECT 43.075 0.155 43.265 0.345 ;
        RECT 44.545 0.155 44.735 0.345 ;
        RECT 45.565 0.155 45.755 0.345 ;
        RECT 46.585 0.155 46.775 0.345 ;
        RECT 47.605 0.155 47.795 0.345 ;
        RECT 48.625 0.155 48.815 0.345 ;
        RECT 53.665 0.155 53.855 0.345 ;
        RECT 54.685 0.155 54.875 0.345 ;
        RECT 55.705 0.155 55.895 0.345 ;
        RECT 56.725 0.155 56.915 0.345 ;
        RECT 57.745 0.155 57.935 0.345 ;
        RECT 59.215 0.155 59.405 0.345 ;
        RECT 60.235 0.155 60.425 0.345 ;
        RECT 61.255 0.155 61.445 0.345 ;
        RECT 62.275 0.155 62.465 0.345 ;
        RECT 64.255 0.155 64.445 0.345 ;
        RECT 65.275 0.155 65.465 0.345 ;
        RECT 66.295 0.155 66.485 0.345 ;
        RECT 67.315 0.155 67.505 0.345 ;
        RECT 0.895 0.565 1.085 0.755 ;
        RECT 1.915 0.565 2.105 0.755 ;
        RECT 2.935 0.565 3.125 0.755 ;
        RECT 3.955 0.565 4.145 0.755 ;
        RECT 10.735 0.565 10.925 0.755 ;
        RECT 11.755 0.565 11.945 0.755 ;
        RECT 12.775 0.565 12.965 0.755 ;
        RECT 13.795 0.565 13.985 0.755 ;
        RECT 20.305 0.565 20.495 0.755 ;
        RECT 21.325 0.565 21.515 0.755 ;
        RECT 22.345 0.565 22.535 0.755 ;
        RECT 23.365 0.565 23.555 0.755 ;
        RECT 24.385 0.565 24.575 0.755 ;
        RECT 28.945 0.565 29.135 0.755 ;
        RECT 39.025 0.565 39.215 0.755 ;
        RECT 45.055 0.565 45.245 0.755 ;
        RECT 46.075 0.565 46.265 0.755 ;
        RECT 47.095 0.565 47.285 0.755 ;
        RECT 48.115 0.565 48.305 0.755 ;
        RECT 49.135 0.565 49.325 0.755 ;
        RECT 50.895 0.565 51.085 0.755 ;
        RECT 52.655 0.565 52.845 0.755 ;
        RECT 54.175 0.565 54.365 0.755 ;
        RECT 55.195 0.565 55.385 0.755 ;
        RECT 56.215 0.565 56.405 0.755 ;
        RECT 57.235 0.565 57.425 0.755 ;
        RECT 20.815 0.975 21.005 1.165 ;
        RECT 21.835 0.975 22.025 1.165 ;
        RECT 22.855 0.975 23.045 1.165 ;
        RECT 23.875 0.975 24.065 1.165 ;
        RECT 24.895 0.975 25.085 1.165 ;
        RECT 26.655 0.975 26.845 1.165 ;
        RECT 28.415 0.975 28.605 1.165 ;
        RECT 29.935 0.975 30.125 1.165 ;
        RECT 30.955 0.975 31.145 1.165 ;
        RECT 31.975 0.975 32.165 1.165 ;
        RECT 32.995 0.975 33.185 1.165 ;
        RECT 34.465 0.975 34.655 1.165 ;
        RECT 35.485 0.975 35.675 1.165 ;
        RECT 36.505 0.975 36.695 1.165 ;
        RECT 37.525 0.975 37.715 1.165 ;
        RECT 38.545 0.975 38.735 1.165 ;
        RECT 63.745 0.975 63.935 1.165 ;
        RECT 64.765 0.975 64.955 1.165 ;
        RECT 65.785 0.975 65.975 1.165 ;
        RECT 66.805 0.975 66.995 1.165 ;
        RECT 67.825 0.975 68.015 1.165 ;
        RECT 0.385 2.49 0.575 2.68 ;
        RECT 1.405 2.49 1.595 2.68 ;
        RECT 2.425 2.49 2.615 2.68 ;
        RECT 3.445 2.49 3.635 2.68 ;
        RECT 4.465 2.49 4.655 2.68 ;
        RECT 15.265 2.49 15.455 2.68 ;
        RECT 16.285 2.49 16.475 2.68 ;
        RECT 17.305 2.49 17.495 2.68 ;
        RECT 18.325 2.49 18.515 2.68 ;
        RECT 19.345 2.49 19.535 2.68 ;
        RECT 53.185 2.49 53.375 2.68 ;
        RECT 5.425 2.9 5.615 3.09 ;
        RECT 6.445 2.9 6.635 3.09 ;
        RECT 7.465 2.9 7.655 3.09 ;
        RECT 8.485 2.9 8.675 3.09 ;
        RECT 9.505 2.9 9.695 3.09 ;
        RECT 10.225 2.9 10.415 3.09 ;
        RECT 11.245 2.9 11.435 3.09 ;
        RECT 12.265 2.9 12.455 3.09 ;
        RECT 13.285 2.9 13.475 3.09 ;
        RECT 14.305 2.9 14.495 3.09 ;
        RECT 44.065 2.9 44.255 3.09 ;
        RECT 19.825 3.31 20.015 3.5 ;
        RECT 33.985 3.31 34.175 3.5 ;
        RECT 39.505 3.31 39.695 3.5 ;
        RECT 40.525 3.31 40.715 3.5 ;
        RECT 41.545 3.31 41.735 3.5 ;
        RECT 42.565 3.31 42.755 3.5 ;
        RECT 43.585 3.31 43.775 3.5 ;
        RECT 58.705 3.31 58.895 3.5 ;
        RECT 59.725 3.31 59.915 3.5 ;
        RECT 60.745 3.31 60.935 3.5 ;
        RECT 61.765 3.31 61.955 3.5 ;
        RECT 62.785 3.31 62.975 3.5 ;
  END
END mcml_maj3_x2

END LIBRARY
