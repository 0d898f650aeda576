VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_xor3_x2
  CLASS BLOCK ;
  FOREIGN mcml_xor3_x2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 68.16 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 68.16 0.22 ;
        RECT 25.79 0.22 25.95 1.34 ;
        RECT 27.55 0.22 27.71 1.34 ;
        RECT 39.95 0.22 40.11 1.34 ;
        RECT 41.71 0.22 41.87 1.34 ;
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
        RECT 48.91 2.44 49.07 3.56 ;
        RECT 49.93 2.44 50.09 3.56 ;
        RECT 53.95 2.44 54.11 3.56 ;
        RECT 54.97 2.44 55.13 3.56 ;
        RECT 0 3.56 68.16 4 ;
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
    END
  END A
  PIN AN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 28.935 0.44 29.145 3.34 ;
    END
  END AN
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 48.4 0.44 48.56 2.85 ;
        RECT 48.375 2.85 48.585 3.14 ;
        RECT 48.4 3.14 48.56 3.34 ;
      LAYER Metal2 ;
        RECT 48.38 2.44 48.58 3.675 ;
    END
  END Z
  PIN CN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 52.935 0.44 53.145 3.34 ;
    END
  END CN
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 53.44 0.44 53.6 2.44 ;
        RECT 53.415 2.44 53.625 2.73 ;
        RECT 53.44 2.73 53.6 3.34 ;
      LAYER Metal2 ;
        RECT 53.42 2.44 53.62 3.675 ;
    END
  END ZN
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 62.775 0.44 62.985 3.34 ;
    END
  END C
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 25.695 1.52 26.045 1.78 ;
        RECT 27.455 1.52 27.805 1.78 ;
        RECT 39.855 1.52 40.205 1.78 ;
        RECT 41.615 1.52 41.965 1.78 ;
      LAYER Metal2 ;
        RECT 0 1.55 68.16 1.75 ;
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
        RECT 48.815 2 49.165 2.26 ;
        RECT 49.835 2 50.185 2.26 ;
        RECT 53.855 2 54.205 2.26 ;
        RECT 54.875 2 55.225 2.26 ;
      LAYER Metal2 ;
        RECT 0 2.03 68.16 2.23 ;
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
        RECT 34.48 0.44 34.64 0.515 ;
        RECT 34.99 0.44 35.15 0.515 ;
        RECT 35.5 0.44 35.66 0.515 ;
        RECT 36.01 0.44 36.17 0.515 ;
        RECT 36.52 0.44 36.68 0.515 ;
        RECT 37.03 0.44 37.19 0.515 ;
        RECT 37.54 0.44 37.7 0.515 ;
        RECT 38.05 0.44 38.21 0.515 ;
        RECT 38.56 0.44 38.72 0.515 ;
        RECT 39.07 0.44 39.23 0.515 ;
        RECT 40.83 0.44 40.99 0.515 ;
        RECT 42.59 0.44 42.75 0.515 ;
        RECT 43.095 0.44 43.305 3.34 ;
        RECT 43.6 0.44 43.76 0.925 ;
        RECT 44.11 0.44 44.27 0.515 ;
        RECT 44.62 0.44 44.78 0.925 ;
        RECT 45.13 0.44 45.29 0.515 ;
        RECT 45.64 0.44 45.8 0.925 ;
        RECT 46.15 0.44 46.31 0.515 ;
        RECT 46.66 0.44 46.82 0.925 ;
        RECT 47.17 0.44 47.33 0.515 ;
        RECT 47.68 0.44 47.84 0.925 ;
        RECT 48.91 0.44 49.07 0.515 ;
        RECT 49.42 0.44 49.58 2.85 ;
        RECT 49.93 0.44 50.09 0.515 ;
        RECT 50.44 0.44 50.6 2.85 ;
        RECT 50.95 0.44 51.11 0.515 ;
        RECT 51.46 0.44 51.62 2.85 ;
        RECT 51.97 0.44 52.13 0.515 ;
        RECT 52.48 0.44 52.64 2.85 ;
        RECT 53.95 0.44 54.11 0.925 ;
        RECT 54.46 0.44 54.62 2.44 ;
        RECT 54.97 0.44 55.13 0.925 ;
        RECT 55.48 0.44 55.64 2.44 ;
        RECT 55.99 0.44 56.15 0.925 ;
        RECT 56.5 0.44 56.66 2.44 ;
        RECT 57.01 0.44 57.17 0.925 ;
        RECT 57.52 0.44 57.68 2.44 ;
        RECT 58.24 0.44 58.4 2.44 ;
        RECT 58.75 0.44 58.91 0.515 ;
        RECT 59.26 0.44 59.42 2.44 ;
        RECT 59.77 0.44 59.93 0.515 ;
        RECT 60.28 0.44 60.44 2.44 ;
        RECT 60.79 0.44 60.95 0.515 ;
        RECT 61.3 0.44 61.46 2.44 ;
        RECT 61.81 0.44 61.97 0.515 ;
        RECT 62.32 0.44 62.48 2.44 ;
        RECT 63.28 0.44 63.44 2.85 ;
        RECT 63.79 0.44 63.95 0.925 ;
        RECT 64.3 0.44 64.46 2.85 ;
        RECT 64.81 0.44 64.97 0.925 ;
        RECT 65.32 0.44 65.48 2.85 ;
        RECT 65.83 0.44 65.99 0.925 ;
        RECT 66.34 0.44 66.5 2.85 ;
        RECT 66.85 0.44 67.01 0.925 ;
        RECT 67.36 0.44 67.52 2.85 ;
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
        RECT 34.455 0.515 34.665 0.805 ;
        RECT 34.965 0.515 35.175 0.805 ;
        RECT 35.475 0.515 35.685 0.805 ;
        RECT 35.985 0.515 36.195 0.805 ;
        RECT 36.495 0.515 36.705 0.805 ;
        RECT 37.005 0.515 37.215 0.805 ;
        RECT 37.515 0.515 37.725 0.805 ;
        RECT 38.025 0.515 38.235 0.805 ;
        RECT 38.535 0.515 38.745 0.805 ;
        RECT 39.045 0.515 39.255 0.805 ;
        RECT 40.805 0.515 41.015 0.805 ;
        RECT 42.565 0.515 42.775 0.805 ;
        RECT 44.085 0.515 44.295 0.805 ;
        RECT 45.105 0.515 45.315 0.805 ;
        RECT 46.125 0.515 46.335 0.805 ;
        RECT 47.145 0.515 47.355 0.805 ;
        RECT 48.885 0.515 49.095 0.805 ;
        RECT 49.905 0.515 50.115 0.805 ;
        RECT 50.925 0.515 51.135 0.805 ;
        RECT 51.945 0.515 52.155 0.805 ;
        RECT 58.725 0.515 58.935 0.805 ;
        RECT 59.745 0.515 59.955 0.805 ;
        RECT 60.765 0.515 60.975 0.805 ;
        RECT 61.785 0.515 61.995 0.805 ;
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
        RECT 34.48 0.805 34.64 1.34 ;
        RECT 34.99 0.805 35.15 1.34 ;
        RECT 35.5 0.805 35.66 1.34 ;
        RECT 36.01 0.805 36.17 1.34 ;
        RECT 36.52 0.805 36.68 1.34 ;
        RECT 37.03 0.805 37.19 1.34 ;
        RECT 37.54 0.805 37.7 1.34 ;
        RECT 38.05 0.805 38.21 1.34 ;
        RECT 38.56 0.805 38.72 1.34 ;
        RECT 39.07 0.805 39.23 1.34 ;
        RECT 40.83 0.805 40.99 1.34 ;
        RECT 42.59 0.805 42.75 1.34 ;
        RECT 44.11 0.805 44.27 1.34 ;
        RECT 45.13 0.805 45.29 1.34 ;
        RECT 46.15 0.805 46.31 1.34 ;
        RECT 47.17 0.805 47.33 1.34 ;
        RECT 48.91 0.805 49.07 1.34 ;
        RECT 49.93 0.805 50.09 1.34 ;
        RECT 50.95 0.805 51.11 1.34 ;
        RECT 51.97 0.805 52.13 1.34 ;
        RECT 58.75 0.805 58.91 1.34 ;
        RECT 59.77 0.805 59.93 1.34 ;
        RECT 60.79 0.805 60.95 1.34 ;
        RECT 61.81 0.805 61.97 1.34 ;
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
        RECT 43.575 0.925 43.785 1.215 ;
        RECT 44.595 0.925 44.805 1.215 ;
        RECT 45.615 0.925 45.825 1.215 ;
        RECT 46.635 0.925 46.845 1.215 ;
        RECT 47.655 0.925 47.865 1.215 ;
        RECT 53.925 0.925 54.135 1.215 ;
        RECT 54.945 0.925 55.155 1.215 ;
        RECT 55.965 0.925 56.175 1.215 ;
        RECT 56.985 0.925 57.195 1.215 ;
        RECT 63.765 0.925 63.975 1.215 ;
        RECT 64.785 0.925 64.995 1.215 ;
        RECT 65.805 0.925 66.015 1.215 ;
        RECT 66.825 0.925 67.035 1.215 ;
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
        RECT 43.6 1.215 43.76 1.34 ;
        RECT 44.62 1.215 44.78 1.34 ;
        RECT 45.64 1.215 45.8 1.34 ;
        RECT 46.66 1.215 46.82 1.34 ;
        RECT 47.68 1.215 47.84 1.34 ;
        RECT 53.95 1.215 54.11 1.34 ;
        RECT 54.97 1.215 55.13 1.34 ;
        RECT 55.99 1.215 56.15 1.34 ;
        RECT 57.01 1.215 57.17 1.34 ;
        RECT 63.79 1.215 63.95 1.34 ;
        RECT 64.81 1.215 64.97 1.34 ;
        RECT 65.83 1.215 65.99 1.34 ;
        RECT 66.85 1.215 67.01 1.34 ;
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
        RECT 54.435 2.44 54.645 2.73 ;
        RECT 55.455 2.44 55.665 2.73 ;
        RECT 56.475 2.44 56.685 2.73 ;
        RECT 57.495 2.44 57.705 2.73 ;
        RECT 58.215 2.44 58.425 2.73 ;
        RECT 59.235 2.44 59.445 2.73 ;
        RECT 60.255 2.44 60.465 2.73 ;
        RECT 61.275 2.44 61.485 2.73 ;
        RECT 62.295 2.44 62.505 2.73 ;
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
        RECT 54.46 2.73 54.62 3.34 ;
        RECT 55.48 2.73 55.64 3.34 ;
        RECT 56.5 2.73 56.66 3.34 ;
        RECT 57.52 2.73 57.68 3.34 ;
        RECT 58.24 2.73 58.4 3.34 ;
        RECT 59.26 2.73 59.42 3.34 ;
        RECT 60.28 2.73 60.44 3.34 ;
        RECT 61.3 2.73 61.46 3.34 ;
        RECT 62.32 2.73 62.48 3.34 ;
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
        RECT 49.395 2.85 49.605 3.14 ;
        RECT 50.415 2.85 50.625 3.14 ;
        RECT 51.435 2.85 51.645 3.14 ;
        RECT 52.455 2.85 52.665 3.14 ;
        RECT 63.255 2.85 63.465 3.14 ;
        RECT 64.275 2.85 64.485 3.14 ;
        RECT 65.295 2.85 65.505 3.14 ;
        RECT 66.315 2.85 66.525 3.14 ;
        RECT 67.335 2.85 67.545 3.14 ;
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
        RECT 49.42 3.14 49.58 3.34 ;
        RECT 50.44 3.14 50.6 3.34 ;
        RECT 51.46 3.14 51.62 3.34 ;
        RECT 52.48 3.14 52.64 3.34 ;
        RECT 63.28 3.14 63.44 3.34 ;
        RECT 64.3 3.14 64.46 3.34 ;
        RECT 65.32 3.14 65.48 3.34 ;
        RECT 66.34 3.14 66.5 3.34 ;
        RECT 67.36 3.14 67.52 3.34 ;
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
        RECT 34.46 0.105 34.66 1.34 ;
        RECT 34.97 0.105 35.17 1.34 ;
        RECT 35.48 0.105 35.68 1.34 ;
        RECT 35.99 0.105 36.19 1.34 ;
        RECT 36.5 0.105 36.7 1.34 ;
        RECT 37.01 0.105 37.21 1.34 ;
        RECT 37.52 0.105 37.72 1.34 ;
        RECT 38.03 0.105 38.23 1.34 ;
        RECT 38.54 0.105 38.74 1.34 ;
        RECT 39.05 0.105 39.25 1.34 ;
        RECT 40.81 0.105 41.01 1.34 ;
        RECT 42.57 0.105 42.77 1.34 ;
        RECT 43.58 0.105 43.78 1.34 ;
        RECT 44.09 0.105 44.29 1.34 ;
        RECT 44.6 0.105 44.8 1.34 ;
        RECT 45.11 0.105 45.31 1.34 ;
        RECT 45.62 0.105 45.82 1.34 ;
        RECT 46.13 0.105 46.33 1.34 ;
        RECT 46.64 0.105 46.84 1.34 ;
        RECT 47.15 0.105 47.35 1.34 ;
        RECT 47.66 0.105 47.86 1.34 ;
        RECT 48.89 0.105 49.09 1.34 ;
        RECT 49.91 0.105 50.11 1.34 ;
        RECT 50.93 0.105 51.13 1.34 ;
        RECT 51.95 0.105 52.15 1.34 ;
        RECT 53.93 0.105 54.13 1.34 ;
        RECT 54.95 0.105 55.15 1.34 ;
        RECT 55.97 0.105 56.17 1.34 ;
        RECT 56.99 0.105 57.19 1.34 ;
        RECT 58.73 0.105 58.93 1.34 ;
        RECT 59.75 0.105 59.95 1.34 ;
        RECT 60.77 0.105 60.97 1.34 ;
        RECT 61.79 0.105 61.99 1.34 ;
        RECT 63.77 0.105 63.97 1.34 ;
        RECT 64.79 0.105 64.99 1.34 ;
        RECT 65.81 0.105 66.01 1.34 ;
        RECT 66.83 0.105 67.03 1.34 ;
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
        RECT 43.1 2.44 43.3 3.675 ;
        RECT 49.4 2.44 49.6 3.675 ;
        RECT 50.42 2.44 50.62 3.675 ;
        RECT 51.44 2.44 51.64 3.675 ;
        RECT 52.46 2.44 52.66 3.675 ;
        RECT 54.44 2.44 54.64 3.675 ;
        RECT 55.46 2.44 55.66 3.675 ;
        RECT 56.48 2.44 56.68 3.675 ;
        RECT 57.5 2.44 57.7 3.675 ;
        RECT 58.22 2.44 58.42 3.675 ;
        RECT 59.24 2.44 59.44 3.675 ;
        RECT 60.26 2.44 60.46 3.675 ;
        RECT 61.28 2.44 61.48 3.675 ;
        RECT 62.3 2.44 62.5 3.675 ;
        RECT 63.26 2.44 63.46 3.675 ;
        RECT 64.28 2.44 64.48 3.675 ;
        RECT 65.3 2.44 65.5 3.675 ;
        RECT 66.32 2.44 66.52 3.675 ;
        RECT 67.34 2.44 67.54 3.675 ;
      LAYER Metal3 ;
        RECT 5.885 0.15 33.745 0.35 ;
        RECT 34.415 0.15 62.035 0.35 ;
        RECT 0.845 0.56 24.625 0.76 ;
        RECT 43.535 0.56 67.075 0.76 ;
        RECT 20.765 0.97 33.235 1.17 ;
        RECT 34.925 0.97 47.395 1.17 ;
        RECT 0.335 2.485 43.345 2.685 ;
        RECT 48.335 2.485 67.585 2.685 ;
        RECT 5.375 2.895 34.225 3.095 ;
        RECT 53.375 2.895 62.545 3.095 ;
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
        RECT 39.055 0.565 39.245 0.755 ;
        RECT 40.815 0.565 41.005 0.755 ;
        RECT 42.575 0.565 42.765 0.755 ;
        RECT 44.095 0.565 44.285 0.755 ;
        RECT 45.115 0.565 45.305 0.755 ;
        RECT 46.135 0.565 46.325 0.755 ;
        RECT 47.155 0.565 47.345 0.755 ;
        RECT 48.895 0.565 49.085 0.755 ;
        RECT 49.915 0.565 50.105 0.755 ;
        RECT 50.935 0.565 51.125 0.755 ;
        RECT 51.955 0.565 52.145 0.755 ;
        RECT 58.735 0.565 58.925 0.755 ;
        RECT 59.755 0.565 59.945 0.755 ;
        RECT 60.775 0.565 60.965 0.755 ;
        RECT 61.795 0.565 61.985 0.755 ;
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
        RECT 43.585 0.975 43.775 1.165 ;
        RECT 44.605 0.975 44.795 1.165 ;
        RECT 45.625 0.975 45.815 1.165 ;
        RECT 46.645 0.975 46.835 1.165 ;
        RECT 47.665 0.975 47.855 1.165 ;
        RECT 53.935 0.975 54.125 1.165 ;
        RECT 54.955 0.975 55.145 1.165 ;
        RECT 55.975 0.975 56.165 1.165 ;
        RECT 56.995 0.975 57.185 1.165 ;
        RECT 63.775 0.975 63.965 1.165 ;
        RECT 64.795 0.975 64.985 1.165 ;
        RECT 65.815 0.975 66.005 1.165 ;
        RECT 66.835 0.975 67.025 1.165 ;
        RECT 25.775 1.555 25.965 1.745 ;
        RECT 27.535 1.555 27.725 1.745 ;
        RECT 39.935 1.555 40.125 1.745 ;
        RECT 41.695 1.555 41.885 1.745 ;
        RECT 0.895 2.035 1.085 2.225 ;
        RECT 1.915 2.035 2.105 2.225 ;
        RECT 5.935 2.035 6.125 2.225 ;
        RECT 6.955 2.035 7.145 2.225 ;
        RECT 48.895 2.035 49.085 2.225 ;
        RECT 49.915 2.035 50.105 2.225 ;
        RECT 53.935 2.035 54.125 2.225 ;
        RECT 54.955 2.035 55.145 2.225 ;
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
        RECT 33.985 2.49 34.175 2.68 ;
        RECT 53.425 2.49 53.615 2.68 ;
        RECT 54.445 2.49 54.635 2.68 ;
        RECT 55.465 2.49 55.655 2.68 ;
        RECT 56.485 2.49 56.675 2.68 ;
        RECT 57.505 2.49 57.695 2.68 ;
        RECT 58.225 2.49 58.415 2.68 ;
        RECT 59.245 2.49 59.435 2.68 ;
        RECT 60.265 2.49 60.455 2.68 ;
        RECT 61.285 2.49 61.475 2.68 ;
        RECT 62.305 2.49 62.495 2.68 ;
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
        RECT 43.105 2.9 43.295 3.09 ;
        RECT 48.385 2.9 48.575 3.09 ;
        RECT 49.405 2.9 49.595 3.09 ;
        RECT 50.425 2.9 50.615 3.09 ;
        RECT 51.445 2.9 51.635 3.09 ;
        RECT 52.465 2.9 52.655 3.09 ;
        RECT 63.265 2.9 63.455 3.09 ;
        RECT 64.285 2.9 64.475 3.09 ;
        RECT 65.305 2.9 65.495 3.09 ;
        RECT 66.325 2.9 66.515 3.09 ;
        RECT 67.345 2.9 67.535 3.09 ;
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
        RECT 34.465 0.155 34.655 0.345 ;
        RECT 35.485 0.155 35.675 0.345 ;
        RECT 36.505 0.155 36.695 0.345 ;
        RECT 37.525 0.155 37.715 0.345 ;
        RECT 38.545 0.155 38.735 0.345 ;
        RECT 48.895 0.155 49.085 0.345 ;
        RECT 49.915 0.155 50.105 0.345 ;
        RECT 50.935 0.155 51.125 0.345 ;
        RECT 51.955 0.155 52.145 0.345 ;
        RECT 58.735 0.155 58.925 0.345 ;
        RECT 59.755 0.155 59.945 0.345 ;
        RECT 60.775 0.155 60.965 0.345 ;
        RECT 61.795 0.155 61.985 0.345 ;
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
        RECT 43.585 0.565 43.775 0.755 ;
        RECT 44.605 0.565 44.795 0.755 ;
        RECT 45.625 0.565 45.815 0.755 ;
        RECT 46.645 0.565 46.835 0.755 ;
        RECT 47.665 0.565 47.855 0.755 ;
        RECT 53.935 0.565 54.125 0.755 ;
        RECT 54.955 0.565 55.145 0.755 ;
        RECT 55.975 0.565 56.165 0.755 ;
        RECT 56.995 0.565 57.185 0.755 ;
        RECT 63.775 0.565 63.965 0.755 ;
        RECT 64.795 0.565 64.985 0.755 ;
        RECT 65.815 0.565 66.005 0.755 ;
        RECT 66.835 0.565 67.025 0.755 ;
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
        RECT 34.975 0.975 35.165 1.165 ;
        RECT 35.995 0.975 36.185 1.165 ;
        RECT 37.015 0.975 37.205 1.165 ;
        RECT 38.035 0.975 38.225 1.165 ;
        RECT 39.055 0.975 39.245 1.165 ;
        RECT 40.815 0.975 41.005 1.165 ;
        RECT 42.575 0.975 42.765 1.165 ;
        RECT 44.095 0.975 44.285 1.165 ;
        RECT 45.115 0.975 45.305 1.165 ;
        RECT 46.135 0.975 46.325 1.165 ;
        RECT 47.155 0.975 47.345 1.165 ;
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
        RECT 43.105 2.49 43.295 2.68 ;
        RECT 48.385 2.49 48.575 2.68 ;
        RECT 49.405 2.49 49.595 2.68 ;
        RECT 50.425 2.49 50.615 2.68 ;
        RECT 51.445 2.49 51.635 2.68 ;
        RECT 52.465 2.49 52.655 2.68 ;
        RECT 63.265 2.49 63.455 2.68 ;
        RECT 64.285 2.49 64.475 2.68 ;
        RECT 65.305 2.49 65.495 2.68 ;
        RECT 66.325 2.49 66.515 2.68 ;
        RECT 67.345 2.49 67.535 2.68 ;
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
        RECT 33.985 2.9 34.175 3.09 ;
        RECT 53.425 2.9 53.615 3.09 ;
        RECT 54.445 2.9 54.635 3.09 ;
        RECT 55.465 2.9 55.655 3.09 ;
        RECT 56.485 2.9 56.675 3.09 ;
        RECT 57.505 2.9 57.695 3.09 ;
        RECT 58.225 2.9 58.415 3.09 ;
        RECT 59.245 2.9 59.435 3.09 ;
        RECT 60.265 2.9 60.455 3.09 ;
        RECT 61.285 2.9 61.475 3.09 ;
        RECT 62.305 2.9 62.495 3.09 ;
  END
END mcml_xor3_x2

END LIBRARY
