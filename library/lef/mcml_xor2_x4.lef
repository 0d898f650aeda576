VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_xor2_x4
  CLASS BLOCK ;
  FOREIGN mcml_xor2_x4 0 0 ;
  ORIGIN 0 0 ;
  SIZE 62.4 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 62.4 0.22 ;
        RECT 46.19 0.22 46.35 1.34 ;
        RECT 47.95 0.22 48.11 1.34 ;
        RECT 49.71 0.22 49.87 1.34 ;
        RECT 51.47 0.22 51.63 1.34 ;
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
        RECT 2.95 2.44 3.11 3.56 ;
        RECT 3.97 2.44 4.13 3.56 ;
        RECT 10.03 2.44 10.19 3.56 ;
        RECT 11.05 2.44 11.21 3.56 ;
        RECT 12.07 2.44 12.23 3.56 ;
        RECT 13.09 2.44 13.25 3.56 ;
        RECT 0 3.56 62.4 4 ;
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
        RECT 9.015 0.44 9.225 3.34 ;
    END
  END B
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.52 0.44 9.68 2.44 ;
        RECT 9.495 2.44 9.705 2.73 ;
        RECT 9.52 2.73 9.68 3.34 ;
      LAYER Metal2 ;
        RECT 9.5 2.44 9.7 3.675 ;
    END
  END ZN
  PIN BN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 27.015 0.44 27.225 3.34 ;
    END
  END BN
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 36.135 0.44 36.345 3.34 ;
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 52.935 0.44 53.145 3.34 ;
    END
  END AN
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 46.095 1.52 46.445 1.78 ;
        RECT 47.855 1.52 48.205 1.78 ;
        RECT 49.615 1.52 49.965 1.78 ;
        RECT 51.375 1.52 51.725 1.78 ;
      LAYER Metal2 ;
        RECT 0 1.55 62.4 1.75 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 2 1.165 2.26 ;
        RECT 1.835 2 2.185 2.26 ;
        RECT 2.855 2 3.205 2.26 ;
        RECT 3.875 2 4.225 2.26 ;
        RECT 9.935 2 10.285 2.26 ;
        RECT 10.955 2 11.305 2.26 ;
        RECT 11.975 2 12.325 2.26 ;
        RECT 12.995 2 13.345 2.26 ;
      LAYER Metal2 ;
        RECT 0 2.03 62.4 2.23 ;
    END
  END RFP
  OBS
      LAYER Metal1 ;
        RECT 0.91 0.44 1.07 0.925 ;
        RECT 1.42 0.44 1.58 2.85 ;
        RECT 1.93 0.44 2.09 0.925 ;
        RECT 2.44 0.44 2.6 2.85 ;
        RECT 2.95 0.44 3.11 0.925 ;
        RECT 3.46 0.44 3.62 2.85 ;
        RECT 3.97 0.44 4.13 0.925 ;
        RECT 4.48 0.44 4.64 2.85 ;
        RECT 4.99 0.44 5.15 0.925 ;
        RECT 5.5 0.44 5.66 2.85 ;
        RECT 6.01 0.44 6.17 0.925 ;
        RECT 6.52 0.44 6.68 2.85 ;
        RECT 7.03 0.44 7.19 0.925 ;
        RECT 7.54 0.44 7.7 2.85 ;
        RECT 8.05 0.44 8.21 0.925 ;
        RECT 8.56 0.44 8.72 2.85 ;
        RECT 10.03 0.44 10.19 0.515 ;
        RECT 10.54 0.44 10.7 2.44 ;
        RECT 11.05 0.44 11.21 0.515 ;
        RECT 11.56 0.44 11.72 2.44 ;
        RECT 12.07 0.44 12.23 0.515 ;
        RECT 12.58 0.44 12.74 2.44 ;
        RECT 13.09 0.44 13.25 0.515 ;
        RECT 13.6 0.44 13.76 2.44 ;
        RECT 14.11 0.44 14.27 0.515 ;
        RECT 14.62 0.44 14.78 2.44 ;
        RECT 15.13 0.44 15.29 0.515 ;
        RECT 15.64 0.44 15.8 2.44 ;
        RECT 16.15 0.44 16.31 0.515 ;
        RECT 16.66 0.44 16.82 2.44 ;
        RECT 17.17 0.44 17.33 0.515 ;
        RECT 17.68 0.44 17.84 2.44 ;
        RECT 18.4 0.44 18.56 2.44 ;
        RECT 18.91 0.44 19.07 0.925 ;
        RECT 19.42 0.44 19.58 2.44 ;
        RECT 19.93 0.44 20.09 0.925 ;
        RECT 20.44 0.44 20.6 2.44 ;
        RECT 20.95 0.44 21.11 0.925 ;
        RECT 21.46 0.44 21.62 2.44 ;
        RECT 21.97 0.44 22.13 0.925 ;
        RECT 22.48 0.44 22.64 2.44 ;
        RECT 22.99 0.44 23.15 0.925 ;
        RECT 23.5 0.44 23.66 2.44 ;
        RECT 24.01 0.44 24.17 0.925 ;
        RECT 24.52 0.44 24.68 2.44 ;
        RECT 25.03 0.44 25.19 0.925 ;
        RECT 25.54 0.44 25.7 2.44 ;
        RECT 26.05 0.44 26.21 0.925 ;
        RECT 26.56 0.44 26.72 2.44 ;
        RECT 27.52 0.44 27.68 2.85 ;
        RECT 28.03 0.44 28.19 0.515 ;
        RECT 28.54 0.44 28.7 2.85 ;
        RECT 29.05 0.44 29.21 0.515 ;
        RECT 29.56 0.44 29.72 2.85 ;
        RECT 30.07 0.44 30.23 0.515 ;
        RECT 30.58 0.44 30.74 2.85 ;
        RECT 31.09 0.44 31.25 0.515 ;
        RECT 31.6 0.44 31.76 2.85 ;
        RECT 32.11 0.44 32.27 0.515 ;
        RECT 32.62 0.44 32.78 2.85 ;
        RECT 33.13 0.44 33.29 0.515 ;
        RECT 33.64 0.44 33.8 2.85 ;
        RECT 34.15 0.44 34.31 0.515 ;
        RECT 34.66 0.44 34.82 2.85 ;
        RECT 35.17 0.44 35.33 0.515 ;
        RECT 35.68 0.44 35.84 2.85 ;
        RECT 36.64 0.44 36.8 0.925 ;
        RECT 37.15 0.44 37.31 0.515 ;
        RECT 37.66 0.44 37.82 0.925 ;
        RECT 38.17 0.44 38.33 0.515 ;
        RECT 38.68 0.44 38.84 0.925 ;
        RECT 39.19 0.44 39.35 0.515 ;
        RECT 39.7 0.44 39.86 0.925 ;
        RECT 40.21 0.44 40.37 0.515 ;
        RECT 40.72 0.44 40.88 0.925 ;
        RECT 41.23 0.44 41.39 0.515 ;
        RECT 41.74 0.44 41.9 0.925 ;
        RECT 42.25 0.44 42.41 0.515 ;
        RECT 42.76 0.44 42.92 0.925 ;
        RECT 43.27 0.44 43.43 0.515 ;
        RECT 43.78 0.44 43.94 0.925 ;
        RECT 44.29 0.44 44.45 0.515 ;
        RECT 44.8 0.44 44.96 0.925 ;
        RECT 45.31 0.44 45.47 0.515 ;
        RECT 47.07 0.44 47.23 0.515 ;
        RECT 48.83 0.44 48.99 0.515 ;
        RECT 50.59 0.44 50.75 0.515 ;
        RECT 52.35 0.44 52.51 0.515 ;
        RECT 53.44 0.44 53.6 0.515 ;
        RECT 53.95 0.44 54.11 0.515 ;
        RECT 54.46 0.44 54.62 0.515 ;
        RECT 54.97 0.44 55.13 0.515 ;
        RECT 55.48 0.44 55.64 0.515 ;
        RECT 55.99 0.44 56.15 0.515 ;
        RECT 56.5 0.44 56.66 0.515 ;
        RECT 57.01 0.44 57.17 0.515 ;
        RECT 57.52 0.44 57.68 0.515 ;
        RECT 58.03 0.44 58.19 0.515 ;
        RECT 58.54 0.44 58.7 0.515 ;
        RECT 59.05 0.44 59.21 0.515 ;
        RECT 59.56 0.44 59.72 0.515 ;
        RECT 60.07 0.44 60.23 0.515 ;
        RECT 60.58 0.44 60.74 0.515 ;
        RECT 61.09 0.44 61.25 0.515 ;
        RECT 61.6 0.44 61.76 0.515 ;
        RECT 10.005 0.515 10.215 0.805 ;
        RECT 11.025 0.515 11.235 0.805 ;
        RECT 12.045 0.515 12.255 0.805 ;
        RECT 13.065 0.515 13.275 0.805 ;
        RECT 14.085 0.515 14.295 0.805 ;
        RECT 15.105 0.515 15.315 0.805 ;
        RECT 16.125 0.515 16.335 0.805 ;
        RECT 17.145 0.515 17.355 0.805 ;
        RECT 28.005 0.515 28.215 0.805 ;
        RECT 29.025 0.515 29.235 0.805 ;
        RECT 30.045 0.515 30.255 0.805 ;
        RECT 31.065 0.515 31.275 0.805 ;
        RECT 32.085 0.515 32.295 0.805 ;
        RECT 33.105 0.515 33.315 0.805 ;
        RECT 34.125 0.515 34.335 0.805 ;
        RECT 35.145 0.515 35.355 0.805 ;
        RECT 37.125 0.515 37.335 0.805 ;
        RECT 38.145 0.515 38.355 0.805 ;
        RECT 39.165 0.515 39.375 0.805 ;
        RECT 40.185 0.515 40.395 0.805 ;
        RECT 41.205 0.515 41.415 0.805 ;
        RECT 42.225 0.515 42.435 0.805 ;
        RECT 43.245 0.515 43.455 0.805 ;
        RECT 44.265 0.515 44.475 0.805 ;
        RECT 45.285 0.515 45.495 0.805 ;
        RECT 47.045 0.515 47.255 0.805 ;
        RECT 48.805 0.515 49.015 0.805 ;
        RECT 50.565 0.515 50.775 0.805 ;
        RECT 52.325 0.515 52.535 0.805 ;
        RECT 53.415 0.515 53.625 0.805 ;
        RECT 53.925 0.515 54.135 0.805 ;
        RECT 54.435 0.515 54.645 0.805 ;
        RECT 54.945 0.515 55.155 0.805 ;
        RECT 55.455 0.515 55.665 0.805 ;
        RECT 55.965 0.515 56.175 0.805 ;
        RECT 56.475 0.515 56.685 0.805 ;
        RECT 56.985 0.515 57.195 0.805 ;
        RECT 57.495 0.515 57.705 0.805 ;
        RECT 58.005 0.515 58.215 0.805 ;
        RECT 58.515 0.515 58.725 0.805 ;
        RECT 59.025 0.515 59.235 0.805 ;
        RECT 59.535 0.515 59.745 0.805 ;
        RECT 60.045 0.515 60.255 0.805 ;
        RECT 60.555 0.515 60.765 0.805 ;
        RECT 61.065 0.515 61.275 0.805 ;
        RECT 61.575 0.515 61.785 0.805 ;
        RECT 10.03 0.805 10.19 1.34 ;
        RECT 11.05 0.805 11.21 1.34 ;
        RECT 12.07 0.805 12.23 1.34 ;
        RECT 13.09 0.805 13.25 1.34 ;
        RECT 14.11 0.805 14.27 1.34 ;
        RECT 15.13 0.805 15.29 1.34 ;
        RECT 16.15 0.805 16.31 1.34 ;
        RECT 17.17 0.805 17.33 1.34 ;
        RECT 28.03 0.805 28.19 1.34 ;
        RECT 29.05 0.805 29.21 1.34 ;
        RECT 30.07 0.805 30.23 1.34 ;
        RECT 31.09 0.805 31.25 1.34 ;
        RECT 32.11 0.805 32.27 1.34 ;
        RECT 33.13 0.805 33.29 1.34 ;
        RECT 34.15 0.805 34.31 1.34 ;
        RECT 35.17 0.805 35.33 1.34 ;
        RECT 37.15 0.805 37.31 1.34 ;
        RECT 38.17 0.805 38.33 1.34 ;
        RECT 39.19 0.805 39.35 1.34 ;
        RECT 40.21 0.805 40.37 1.34 ;
        RECT 41.23 0.805 41.39 1.34 ;
        RECT 42.25 0.805 42.41 1.34 ;
        RECT 43.27 0.805 43.43 1.34 ;
        RECT 44.29 0.805 44.45 1.34 ;
        RECT 45.31 0.805 45.47 1.34 ;
        RECT 47.07 0.805 47.23 1.34 ;
        RECT 48.83 0.805 48.99 1.34 ;
        RECT 50.59 0.805 50.75 1.34 ;
        RECT 52.35 0.805 52.51 1.34 ;
        RECT 53.44 0.805 53.6 1.34 ;
        RECT 53.95 0.805 54.11 1.34 ;
        RECT 54.46 0.805 54.62 1.34 ;
        RECT 54.97 0.805 55.13 1.34 ;
        RECT 55.48 0.805 55.64 1.34 ;
        RECT 55.99 0.805 56.15 1.34 ;
        RECT 56.5 0.805 56.66 1.34 ;
        RECT 57.01 0.805 57.17 1.34 ;
        RECT 57.52 0.805 57.68 1.34 ;
        RECT 58.03 0.805 58.19 1.34 ;
        RECT 58.54 0.805 58.7 1.34 ;
        RECT 59.05 0.805 59.21 1.34 ;
        RECT 59.56 0.805 59.72 1.34 ;
        RECT 60.07 0.805 60.23 1.34 ;
        RECT 60.58 0.805 60.74 1.34 ;
        RECT 61.09 0.805 61.25 1.34 ;
        RECT 61.6 0.805 61.76 1.34 ;
        RECT 0.885 0.925 1.095 1.215 ;
        RECT 1.905 0.925 2.115 1.215 ;
        RECT 2.925 0.925 3.135 1.215 ;
        RECT 3.945 0.925 4.155 1.215 ;
        RECT 4.965 0.925 5.175 1.215 ;
        RECT 5.985 0.925 6.195 1.215 ;
        RECT 7.005 0.925 7.215 1.215 ;
        RECT 8.025 0.925 8.235 1.215 ;
        RECT 18.885 0.925 19.095 1.215 ;
        RECT 19.905 0.925 20.115 1.215 ;
        RECT 20.925 0.925 21.135 1.215 ;
        RECT 21.945 0.925 22.155 1.215 ;
        RECT 22.965 0.925 23.175 1.215 ;
        RECT 23.985 0.925 24.195 1.215 ;
        RECT 25.005 0.925 25.215 1.215 ;
        RECT 26.025 0.925 26.235 1.215 ;
        RECT 36.615 0.925 36.825 1.215 ;
        RECT 37.635 0.925 37.845 1.215 ;
        RECT 38.655 0.925 38.865 1.215 ;
        RECT 39.675 0.925 39.885 1.215 ;
        RECT 40.695 0.925 40.905 1.215 ;
        RECT 41.715 0.925 41.925 1.215 ;
        RECT 42.735 0.925 42.945 1.215 ;
        RECT 43.755 0.925 43.965 1.215 ;
        RECT 44.775 0.925 44.985 1.215 ;
        RECT 0.91 1.215 1.07 1.34 ;
        RECT 1.93 1.215 2.09 1.34 ;
        RECT 2.95 1.215 3.11 1.34 ;
        RECT 3.97 1.215 4.13 1.34 ;
        RECT 4.99 1.215 5.15 1.34 ;
        RECT 6.01 1.215 6.17 1.34 ;
        RECT 7.03 1.215 7.19 1.34 ;
        RECT 8.05 1.215 8.21 1.34 ;
        RECT 18.91 1.215 19.07 1.34 ;
        RECT 19.93 1.215 20.09 1.34 ;
        RECT 20.95 1.215 21.11 1.34 ;
        RECT 21.97 1.215 22.13 1.34 ;
        RECT 22.99 1.215 23.15 1.34 ;
        RECT 24.01 1.215 24.17 1.34 ;
        RECT 25.03 1.215 25.19 1.34 ;
        RECT 26.05 1.215 26.21 1.34 ;
        RECT 36.64 1.215 36.8 1.34 ;
        RECT 37.66 1.215 37.82 1.34 ;
        RECT 38.68 1.215 38.84 1.34 ;
        RECT 39.7 1.215 39.86 1.34 ;
        RECT 40.72 1.215 40.88 1.34 ;
        RECT 41.74 1.215 41.9 1.34 ;
        RECT 42.76 1.215 42.92 1.34 ;
        RECT 43.78 1.215 43.94 1.34 ;
        RECT 44.8 1.215 44.96 1.34 ;
        RECT 10.515 2.44 10.725 2.73 ;
        RECT 11.535 2.44 11.745 2.73 ;
        RECT 12.555 2.44 12.765 2.73 ;
        RECT 13.575 2.44 13.785 2.73 ;
        RECT 14.595 2.44 14.805 2.73 ;
        RECT 15.615 2.44 15.825 2.73 ;
        RECT 16.635 2.44 16.845 2.73 ;
        RECT 17.655 2.44 17.865 2.73 ;
        RECT 18.375 2.44 18.585 2.73 ;
        RECT 19.395 2.44 19.605 2.73 ;
        RECT 20.415 2.44 20.625 2.73 ;
        RECT 21.435 2.44 21.645 2.73 ;
        RECT 22.455 2.44 22.665 2.73 ;
        RECT 23.475 2.44 23.685 2.73 ;
        RECT 24.495 2.44 24.705 2.73 ;
        RECT 25.515 2.44 25.725 2.73 ;
        RECT 26.535 2.44 26.745 2.73 ;
        RECT 10.54 2.73 10.7 3.34 ;
        RECT 11.56 2.73 11.72 3.34 ;
        RECT 12.58 2.73 12.74 3.34 ;
        RECT 13.6 2.73 13.76 3.34 ;
        RECT 14.62 2.73 14.78 3.34 ;
        RECT 15.64 2.73 15.8 3.34 ;
        RECT 16.66 2.73 16.82 3.34 ;
        RECT 17.68 2.73 17.84 3.34 ;
        RECT 18.4 2.73 18.56 3.34 ;
        RECT 19.42 2.73 19.58 3.34 ;
        RECT 20.44 2.73 20.6 3.34 ;
        RECT 21.46 2.73 21.62 3.34 ;
        RECT 22.48 2.73 22.64 3.34 ;
        RECT 23.5 2.73 23.66 3.34 ;
        RECT 24.52 2.73 24.68 3.34 ;
        RECT 25.54 2.73 25.7 3.34 ;
        RECT 26.56 2.73 26.72 3.34 ;
        RECT 1.395 2.85 1.605 3.14 ;
        RECT 2.415 2.85 2.625 3.14 ;
        RECT 3.435 2.85 3.645 3.14 ;
        RECT 4.455 2.85 4.665 3.14 ;
        RECT 5.475 2.85 5.685 3.14 ;
        RECT 6.495 2.85 6.705 3.14 ;
        RECT 7.515 2.85 7.725 3.14 ;
        RECT 8.535 2.85 8.745 3.14 ;
        RECT 27.495 2.85 27.705 3.14 ;
        RECT 28.515 2.85 28.725 3.14 ;
        RECT 29.535 2.85 29.745 3.14 ;
        RECT 30.555 2.85 30.765 3.14 ;
        RECT 31.575 2.85 31.785 3.14 ;
        RECT 32.595 2.85 32.805 3.14 ;
        RECT 33.615 2.85 33.825 3.14 ;
        RECT 34.635 2.85 34.845 3.14 ;
        RECT 35.655 2.85 35.865 3.14 ;
        RECT 1.42 3.14 1.58 3.34 ;
        RECT 2.44 3.14 2.6 3.34 ;
        RECT 3.46 3.14 3.62 3.34 ;
        RECT 4.48 3.14 4.64 3.34 ;
        RECT 5.5 3.14 5.66 3.34 ;
        RECT 6.52 3.14 6.68 3.34 ;
        RECT 7.54 3.14 7.7 3.34 ;
        RECT 8.56 3.14 8.72 3.34 ;
        RECT 27.52 3.14 27.68 3.34 ;
        RECT 28.54 3.14 28.7 3.34 ;
        RECT 29.56 3.14 29.72 3.34 ;
        RECT 30.58 3.14 30.74 3.34 ;
        RECT 31.6 3.14 31.76 3.34 ;
        RECT 32.62 3.14 32.78 3.34 ;
        RECT 33.64 3.14 33.8 3.34 ;
        RECT 34.66 3.14 34.82 3.34 ;
        RECT 35.68 3.14 35.84 3.34 ;
      LAYER Metal2 ;
        RECT 0.89 0.105 1.09 1.34 ;
        RECT 1.91 0.105 2.11 1.34 ;
        RECT 2.93 0.105 3.13 1.34 ;
        RECT 3.95 0.105 4.15 1.34 ;
        RECT 4.97 0.105 5.17 1.34 ;
        RECT 5.99 0.105 6.19 1.34 ;
        RECT 7.01 0.105 7.21 1.34 ;
        RECT 8.03 0.105 8.23 1.34 ;
        RECT 10.01 0.105 10.21 1.34 ;
        RECT 11.03 0.105 11.23 1.34 ;
        RECT 12.05 0.105 12.25 1.34 ;
        RECT 13.07 0.105 13.27 1.34 ;
        RECT 14.09 0.105 14.29 1.34 ;
        RECT 15.11 0.105 15.31 1.34 ;
        RECT 16.13 0.105 16.33 1.34 ;
        RECT 17.15 0.105 17.35 1.34 ;
        RECT 18.89 0.105 19.09 1.34 ;
        RECT 19.91 0.105 20.11 1.34 ;
        RECT 20.93 0.105 21.13 1.34 ;
        RECT 21.95 0.105 22.15 1.34 ;
        RECT 22.97 0.105 23.17 1.34 ;
        RECT 23.99 0.105 24.19 1.34 ;
        RECT 25.01 0.105 25.21 1.34 ;
        RECT 26.03 0.105 26.23 1.34 ;
        RECT 28.01 0.105 28.21 1.34 ;
        RECT 29.03 0.105 29.23 1.34 ;
        RECT 30.05 0.105 30.25 1.34 ;
        RECT 31.07 0.105 31.27 1.34 ;
        RECT 32.09 0.105 32.29 1.34 ;
        RECT 33.11 0.105 33.31 1.34 ;
        RECT 34.13 0.105 34.33 1.34 ;
        RECT 35.15 0.105 35.35 1.34 ;
        RECT 36.62 0.105 36.82 1.34 ;
        RECT 37.13 0.105 37.33 1.34 ;
        RECT 37.64 0.105 37.84 1.34 ;
        RECT 38.15 0.105 38.35 1.34 ;
        RECT 38.66 0.105 38.86 1.34 ;
        RECT 39.17 0.105 39.37 1.34 ;
        RECT 39.68 0.105 39.88 1.34 ;
        RECT 40.19 0.105 40.39 1.34 ;
        RECT 40.7 0.105 40.9 1.34 ;
        RECT 41.21 0.105 41.41 1.34 ;
        RECT 41.72 0.105 41.92 1.34 ;
        RECT 42.23 0.105 42.43 1.34 ;
        RECT 42.74 0.105 42.94 1.34 ;
        RECT 43.25 0.105 43.45 1.34 ;
        RECT 43.76 0.105 43.96 1.34 ;
        RECT 44.27 0.105 44.47 1.34 ;
        RECT 44.78 0.105 44.98 1.34 ;
        RECT 45.29 0.105 45.49 1.34 ;
        RECT 47.05 0.105 47.25 1.34 ;
        RECT 48.81 0.105 49.01 1.34 ;
        RECT 50.57 0.105 50.77 1.34 ;
        RECT 52.33 0.105 52.53 1.34 ;
        RECT 53.42 0.105 53.62 1.34 ;
        RECT 53.93 0.105 54.13 1.34 ;
        RECT 54.44 0.105 54.64 1.34 ;
        RECT 54.95 0.105 55.15 1.34 ;
        RECT 55.46 0.105 55.66 1.34 ;
        RECT 55.97 0.105 56.17 1.34 ;
        RECT 56.48 0.105 56.68 1.34 ;
        RECT 56.99 0.105 57.19 1.34 ;
        RECT 57.5 0.105 57.7 1.34 ;
        RECT 58.01 0.105 58.21 1.34 ;
        RECT 58.52 0.105 58.72 1.34 ;
        RECT 59.03 0.105 59.23 1.34 ;
        RECT 59.54 0.105 59.74 1.34 ;
        RECT 60.05 0.105 60.25 1.34 ;
        RECT 60.56 0.105 60.76 1.34 ;
        RECT 61.07 0.105 61.27 1.34 ;
        RECT 61.58 0.105 61.78 1.34 ;
        RECT 1.4 2.44 1.6 3.675 ;
        RECT 2.42 2.44 2.62 3.675 ;
        RECT 3.44 2.44 3.64 3.675 ;
        RECT 4.46 2.44 4.66 3.675 ;
        RECT 5.48 2.44 5.68 3.675 ;
        RECT 6.5 2.44 6.7 3.675 ;
        RECT 7.52 2.44 7.72 3.675 ;
        RECT 8.54 2.44 8.74 3.675 ;
        RECT 10.52 2.44 10.72 3.675 ;
        RECT 11.54 2.44 11.74 3.675 ;
        RECT 12.56 2.44 12.76 3.675 ;
        RECT 13.58 2.44 13.78 3.675 ;
        RECT 14.6 2.44 14.8 3.675 ;
        RECT 15.62 2.44 15.82 3.675 ;
        RECT 16.64 2.44 16.84 3.675 ;
        RECT 17.66 2.44 17.86 3.675 ;
        RECT 18.38 2.44 18.58 3.675 ;
        RECT 19.4 2.44 19.6 3.675 ;
        RECT 20.42 2.44 20.62 3.675 ;
        RECT 21.44 2.44 21.64 3.675 ;
        RECT 22.46 2.44 22.66 3.675 ;
        RECT 23.48 2.44 23.68 3.675 ;
        RECT 24.5 2.44 24.7 3.675 ;
        RECT 25.52 2.44 25.72 3.675 ;
        RECT 26.54 2.44 26.74 3.675 ;
        RECT 27.5 2.44 27.7 3.675 ;
        RECT 28.52 2.44 28.72 3.675 ;
        RECT 29.54 2.44 29.74 3.675 ;
        RECT 30.56 2.44 30.76 3.675 ;
        RECT 31.58 2.44 31.78 3.675 ;
        RECT 32.6 2.44 32.8 3.675 ;
        RECT 33.62 2.44 33.82 3.675 ;
        RECT 34.64 2.44 34.84 3.675 ;
        RECT 35.66 2.44 35.86 3.675 ;
      LAYER Metal3 ;
        RECT 9.965 0.15 61.825 0.35 ;
        RECT 0.845 0.56 45.025 0.76 ;
        RECT 37.085 0.97 61.315 1.17 ;
        RECT 0.335 2.485 35.905 2.685 ;
        RECT 9.455 2.895 26.785 3.095 ;
      LAYER Via1 ;
        RECT 10.015 0.565 10.205 0.755 ;
        RECT 11.035 0.565 11.225 0.755 ;
        RECT 12.055 0.565 12.245 0.755 ;
        RECT 13.075 0.565 13.265 0.755 ;
        RECT 14.095 0.565 14.285 0.755 ;
        RECT 15.115 0.565 15.305 0.755 ;
        RECT 16.135 0.565 16.325 0.755 ;
        RECT 17.155 0.565 17.345 0.755 ;
        RECT 28.015 0.565 28.205 0.755 ;
        RECT 29.035 0.565 29.225 0.755 ;
        RECT 30.055 0.565 30.245 0.755 ;
        RECT 31.075 0.565 31.265 0.755 ;
        RECT 32.095 0.565 32.285 0.755 ;
        RECT 33.115 0.565 33.305 0.755 ;
        RECT 34.135 0.565 34.325 0.755 ;
        RECT 35.155 0.565 35.345 0.755 ;
        RECT 37.135 0.565 37.325 0.755 ;
        RECT 38.155 0.565 38.345 0.755 ;
        RECT 39.175 0.565 39.365 0.755 ;
        RECT 40.195 0.565 40.385 0.755 ;
        RECT 41.215 0.565 41.405 0.755 ;
        RECT 42.235 0.565 42.425 0.755 ;
        RECT 43.255 0.565 43.445 0.755 ;
        RECT 44.275 0.565 44.465 0.755 ;
        RECT 45.295 0.565 45.485 0.755 ;
        RECT 47.055 0.565 47.245 0.755 ;
        RECT 48.815 0.565 49.005 0.755 ;
        RECT 50.575 0.565 50.765 0.755 ;
        RECT 52.335 0.565 52.525 0.755 ;
        RECT 53.425 0.565 53.615 0.755 ;
        RECT 53.935 0.565 54.125 0.755 ;
        RECT 54.445 0.565 54.635 0.755 ;
        RECT 54.955 0.565 55.145 0.755 ;
        RECT 55.465 0.565 55.655 0.755 ;
        RECT 55.975 0.565 56.165 0.755 ;
        RECT 56.485 0.565 56.675 0.755 ;
        RECT 56.995 0.565 57.185 0.755 ;
        RECT 57.505 0.565 57.695 0.755 ;
        RECT 58.015 0.565 58.205 0.755 ;
        RECT 58.525 0.565 58.715 0.755 ;
        RECT 59.035 0.565 59.225 0.755 ;
        RECT 59.545 0.565 59.735 0.755 ;
        RECT 60.055 0.565 60.245 0.755 ;
        RECT 60.565 0.565 60.755 0.755 ;
        RECT 61.075 0.565 61.265 0.755 ;
        RECT 61.585 0.565 61.775 0.755 ;
        RECT 0.895 0.975 1.085 1.165 ;
        RECT 1.915 0.975 2.105 1.165 ;
        RECT 2.935 0.975 3.125 1.165 ;
        RECT 3.955 0.975 4.145 1.165 ;
        RECT 4.975 0.975 5.165 1.165 ;
        RECT 5.995 0.975 6.185 1.165 ;
        RECT 7.015 0.975 7.205 1.165 ;
        RECT 8.035 0.975 8.225 1.165 ;
        RECT 18.895 0.975 19.085 1.165 ;
        RECT 19.915 0.975 20.105 1.165 ;
        RECT 20.935 0.975 21.125 1.165 ;
        RECT 21.955 0.975 22.145 1.165 ;
        RECT 22.975 0.975 23.165 1.165 ;
        RECT 23.995 0.975 24.185 1.165 ;
        RECT 25.015 0.975 25.205 1.165 ;
        RECT 26.035 0.975 26.225 1.165 ;
        RECT 36.625 0.975 36.815 1.165 ;
        RECT 37.645 0.975 37.835 1.165 ;
        RECT 38.665 0.975 38.855 1.165 ;
        RECT 39.685 0.975 39.875 1.165 ;
        RECT 40.705 0.975 40.895 1.165 ;
        RECT 41.725 0.975 41.915 1.165 ;
        RECT 42.745 0.975 42.935 1.165 ;
        RECT 43.765 0.975 43.955 1.165 ;
        RECT 44.785 0.975 44.975 1.165 ;
        RECT 46.175 1.555 46.365 1.745 ;
        RECT 47.935 1.555 48.125 1.745 ;
        RECT 49.695 1.555 49.885 1.745 ;
        RECT 51.455 1.555 51.645 1.745 ;
        RECT 0.895 2.035 1.085 2.225 ;
        RECT 1.915 2.035 2.105 2.225 ;
        RECT 2.935 2.035 3.125 2.225 ;
        RECT 3.955 2.035 4.145 2.225 ;
        RECT 10.015 2.035 10.205 2.225 ;
        RECT 11.035 2.035 11.225 2.225 ;
        RECT 12.055 2.035 12.245 2.225 ;
        RECT 13.075 2.035 13.265 2.225 ;
        RECT 9.505 2.49 9.695 2.68 ;
        RECT 10.525 2.49 10.715 2.68 ;
        RECT 11.545 2.49 11.735 2.68 ;
        RECT 12.565 2.49 12.755 2.68 ;
        RECT 13.585 2.49 13.775 2.68 ;
        RECT 14.605 2.49 14.795 2.68 ;
        RECT 15.625 2.49 15.815 2.68 ;
        RECT 16.645 2.49 16.835 2.68 ;
        RECT 17.665 2.49 17.855 2.68 ;
        RECT 18.385 2.49 18.575 2.68 ;
        RECT 19.405 2.49 19.595 2.68 ;
        RECT 20.425 2.49 20.615 2.68 ;
        RECT 21.445 2.49 21.635 2.68 ;
        RECT 22.465 2.49 22.655 2.68 ;
        RECT 23.485 2.49 23.675 2.68 ;
        RECT 24.505 2.49 24.695 2.68 ;
        RECT 25.525 2.49 25.715 2.68 ;
        RECT 26.545 2.49 26.735 2.68 ;
        RECT 0.385 2.9 0.575 3.09 ;
        RECT 1.405 2.9 1.595 3.09 ;
        RECT 2.425 2.9 2.615 3.09 ;
        RECT 3.445 2.9 3.635 3.09 ;
        RECT 4.465 2.9 4.655 3.09 ;
        RECT 5.485 2.9 5.675 3.09 ;
        RECT 6.505 2.9 6.695 3.09 ;
        RECT 7.525 2.9 7.715 3.09 ;
        RECT 8.545 2.9 8.735 3.09 ;
        RECT 27.505 2.9 27.695 3.09 ;
        RECT 28.525 2.9 28.715 3.09 ;
        RECT 29.545 2.9 29.735 3.09 ;
        RECT 30.565 2.9 30.755 3.09 ;
        RECT 31.585 2.9 31.775 3.09 ;
        RECT 32.605 2.9 32.795 3.09 ;
        RECT 33.625 2.9 33.815 3.09 ;
        RECT 34.645 2.9 34.835 3.09 ;
        RECT 35.665 2.9 35.855 3.09 ;
      LAYER Via2 ;
        RECT 10.015 0.155 10.205 0.345 ;
        RECT 11.035 0.155 11.225 0.345 ;
        RECT 12.055 0.155 12.245 0.345 ;
        RECT 13.075 0.155 13.265 0.345 ;
        RECT 14.095 0.155 14.285 0.345 ;
        RECT 15.115 0.155 15.305 0.345 ;
        RECT 16.135 0.155 16.325 0.345 ;
        RECT 17.155 0.155 17.345 0.345 ;
        RECT 28.015 0.155 28.205 0.345 ;
        RECT 29.035 0.155 29.225 0.345 ;
        RECT 30.055 0.155 30.245 0.345 ;
        RECT 31.075 0.155 31.265 0.345 ;
        RECT 32.095 0.155 32.285 0.345 ;
        RECT 33.115 0.155 33.305 0.345 ;
        RECT 34.135 0.155 34.325 0.345 ;
        RECT 35.155 0.155 35.345 0.345 ;
        RECT 53.425 0.155 53.615 0.345 ;
        RECT 54.445 0.155 54.635 0.345 ;
        RECT 55.465 0.155 55.655 0.345 ;
        RECT 56.485 0.155 56.675 0.345 ;
        RECT 57.505 0.155 57.695 0.345 ;
        RECT 58.525 0.155 58.715 0.345 ;
        RECT 59.545 0.155 59.735 0.345 ;
        RECT 60.565 0.155 60.755 0.345 ;
        RECT 61.585 0.155 61.775 0.345 ;
        RECT 0.895 0.565 1.085 0.755 ;
        RECT 1.915 0.565 2.105 0.755 ;
        RECT 2.935 0.565 3.125 0.755 ;
        RECT 3.955 0.565 4.145 0.755 ;
        RECT 4.975 0.565 5.165 0.755 ;
        RECT 5.995 0.565 6.185 0.755 ;
        RECT 7.015 0.565 7.205 0.755 ;
        RECT 8.035 0.565 8.225 0.755 ;
        RECT 18.895 0.565 19.085 0.755 ;
        RECT 19.915 0.565 20.105 0.755 ;
        RECT 20.935 0.565 21.125 0.755 ;
        RECT 21.955 0.565 22.145 0.755 ;
        RECT 22.975 0.565 23.165 0.755 ;
        RECT 23.995 0.565 24.185 0.755 ;
        RECT 25.015 0.565 25.205 0.755 ;
        RECT 26.035 0.565 26.225 0.755 ;
        RECT 36.625 0.565 36.815 0.755 ;
        RECT 37.645 0.565 37.835 0.755 ;
        RECT 38.665 0.565 38.855 0.755 ;
        RECT 39.685 0.565 39.875 0.755 ;
        RECT 40.705 0.565 40.895 0.755 ;
        RECT 41.725 0.565 41.915 0.755 ;
        RECT 42.745 0.565 42.935 0.755 ;
        RECT 43.765 0.565 43.955 0.755 ;
        RECT 44.785 0.565 44.975 0.755 ;
        RECT 37.135 0.975 37.325 1.165 ;
        RECT 38.155 0.975 38.345 1.165 ;
        RECT 39.175 0.975 39.365 1.165 ;
        RECT 40.195 0.975 40.385 1.165 ;
        RECT 41.215 0.975 41.405 1.165 ;
        RECT 42.235 0.975 42.425 1.165 ;
        RECT 43.255 0.975 43.445 1.165 ;
        RECT 44.275 0.975 44.465 1.165 ;
        RECT 45.295 0.975 45.485 1.165 ;
        RECT 47.055 0.975 47.245 1.165 ;
        RECT 48.815 0.975 49.005 1.165 ;
        RECT 50.575 0.975 50.765 1.165 ;
        RECT 52.335 0.975 52.525 1.165 ;
        RECT 53.935 0.975 54.125 1.165 ;
        RECT 54.955 0.975 55.145 1.165 ;
        RECT 55.975 0.975 56.165 1.165 ;
        RECT 56.995 0.975 57.185 1.165 ;
        RECT 58.015 0.975 58.205 1.165 ;
        RECT 59.035 0.975 59.225 1.165 ;
        RECT 60.055 0.975 60.245 1.165 ;
        RECT 61.075 0.975 61.265 1.165 ;
        RECT 0.385 2.49 0.575 2.68 ;
        RECT 1.405 2.49 1.595 2.68 ;
        RECT 2.425 2.49 2.615 2.68 ;
        RECT 3.445 2.49 3.635 2.68 ;
        RECT 4.465 2.49 4.655 2.68 ;
        RECT 5.485 2.49 5.675 2.68 ;
        RECT 6.505 2.49 6.695 2.68 ;
        RECT 7.525 2.49 7.715 2.68 ;
        RECT 8.545 2.49 8.735 2.68 ;
        RECT 27.505 2.49 27.695 2.68 ;
        RECT 28.525 2.49 28.715 2.68 ;
        RECT 29.545 2.49 29.735 2.68 ;
        RECT 30.565 2.49 30.755 2.68 ;
        RECT 31.585 2.49 31.775 2.68 ;
        RECT 32.605 2.49 32.795 2.68 ;
        RECT 33.625 2.49 33.815 2.68 ;
        RECT 34.645 2.49 34.835 2.68 ;
        RECT 35.665 2.49 35.855 2.68 ;
        RECT 9.505 2.9 9.695 3.09 ;
        RECT 10.525 2.9 10.715 3.09 ;
        RECT 11.545 2.9 11.735 3.09 ;
        RECT 12.565 2.9 12.755 3.09 ;
        RECT 13.585 2.9 13.775 3.09 ;
        RECT 14.605 2.9 14.795 3.09 ;
        RECT 15.625 2.9 15.815 3.09 ;
        RECT 16.645 2.9 16.835 3.09 ;
        RECT 17.665 2.9 17.855 3.09 ;
        RECT 18.385 2.9 18.575 3.09 ;
        RECT 19.405 2.9 19.595 3.09 ;
        RECT 20.425 2.9 20.615 3.09 ;
        RECT 21.445 2.9 21.635 3.09 ;
        RECT 22.465 2.9 22.655 3.09 ;
        RECT 23.485 2.9 23.675 3.09 ;
        RECT 24.505 2.9 24.695 3.09 ;
        RECT 25.525 2.9 25.715 3.09 ;
        RECT 26.545 2.9 26.735 3.09 ;
  END
END mcml_xor2_x4

END LIBRARY
