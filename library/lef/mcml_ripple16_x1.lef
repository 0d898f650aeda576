VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_ripple16_x1
  CLASS BLOCK ;
  FOREIGN mcml_ripple16_x1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 92.16 BY 64.26 ;
  SYMMETRY X Y ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 0.62 0 0.82 7.46 ;
        RECT 0.575 0.015 0.62 0.215 ;
        RECT 0.82 0.015 0.865 0.215 ;
        RECT 0.575 7.46 0.865 7.66 ;
        RECT 0.62 7.66 0.82 15.02 ;
        RECT 0.575 15.02 0.865 15.22 ;
        RECT 0.62 15.22 0.82 22.58 ;
        RECT 0.575 22.58 0.865 22.78 ;
        RECT 0.62 22.78 0.82 30.14 ;
        RECT 0.575 30.14 0.865 30.34 ;
        RECT 0.62 30.34 0.82 37.7 ;
        RECT 0.575 37.7 0.865 37.9 ;
        RECT 0.62 37.9 0.82 45.26 ;
        RECT 0.575 45.26 0.865 45.46 ;
        RECT 0.62 45.46 0.82 52.82 ;
        RECT 0.575 52.82 0.865 53.02 ;
        RECT 0.62 53.02 0.82 60.38 ;
        RECT 0.575 60.38 0.865 60.58 ;
        RECT 0.62 60.58 0.82 64.26 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal3 ;
        RECT 1.82 0 2.02 3.68 ;
        RECT 1.775 3.68 2.065 3.88 ;
        RECT 1.82 3.88 2.02 11.24 ;
        RECT 1.775 11.24 2.065 11.44 ;
        RECT 1.82 11.44 2.02 18.8 ;
        RECT 1.775 18.8 2.065 19 ;
        RECT 1.82 19 2.02 26.36 ;
        RECT 1.775 26.36 2.065 26.56 ;
        RECT 1.82 26.56 2.02 33.92 ;
        RECT 1.775 33.92 2.065 34.12 ;
        RECT 1.82 34.12 2.02 41.48 ;
        RECT 1.775 41.48 2.065 41.68 ;
        RECT 1.82 41.68 2.02 49.04 ;
        RECT 1.775 49.04 2.065 49.24 ;
        RECT 1.82 49.24 2.02 56.6 ;
        RECT 1.775 56.6 2.065 56.8 ;
        RECT 1.82 56.8 2.02 64.045 ;
        RECT 1.775 64.045 2.065 64.245 ;
        RECT 1.82 64.245 2.02 64.26 ;
    END
  END VDD
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 3.02 0 3.22 64.26 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 4.22 0 4.42 64.26 ;
    END
  END RFP
  PIN SN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.14 0 0.34 0.15 ;
        RECT 0.095 0.15 0.385 0.35 ;
        RECT 0.14 0.35 0.34 0.56 ;
        RECT 0.095 0.56 0.385 0.76 ;
    END
  END SN
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 0.86 0 1.06 0.15 ;
        RECT 0.815 0.15 1.105 0.35 ;
        RECT 0.86 0.35 1.06 0.56 ;
        RECT 0.815 0.56 1.105 0.76 ;
        RECT 0.86 0.76 1.06 0.97 ;
        RECT 0.815 0.97 1.105 1.17 ;
        RECT 0.86 1.17 1.06 1.38 ;
        RECT 0.815 1.38 1.105 1.58 ;
        RECT 0.86 1.58 1.06 1.79 ;
        RECT 0.815 1.79 1.105 1.99 ;
    END
  END S
  PIN SIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 1.58 0 1.78 0.15 ;
        RECT 1.535 0.15 1.825 0.35 ;
        RECT 1.58 0.35 1.78 0.56 ;
        RECT 1.535 0.56 1.825 0.76 ;
        RECT 1.58 0.76 1.78 0.97 ;
        RECT 1.535 0.97 1.825 1.17 ;
        RECT 1.58 1.17 1.78 1.38 ;
        RECT 1.535 1.38 1.825 1.58 ;
        RECT 1.58 1.58 1.78 1.79 ;
        RECT 1.535 1.79 1.825 1.99 ;
        RECT 1.58 1.99 1.78 2.485 ;
        RECT 1.535 2.485 1.825 2.685 ;
    END
  END SIN
  PIN SI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 2.3 0 2.5 0.15 ;
        RECT 2.255 0.15 2.545 0.35 ;
        RECT 2.3 0.35 2.5 0.56 ;
        RECT 2.255 0.56 2.545 0.76 ;
        RECT 2.3 0.76 2.5 0.97 ;
        RECT 2.255 0.97 2.545 1.17 ;
        RECT 2.3 1.17 2.5 1.38 ;
        RECT 2.255 1.38 2.545 1.58 ;
    END
  END SI
  PIN SCK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 88.46 0 88.66 0.15 ;
        RECT 88.415 0.15 88.705 0.35 ;
        RECT 88.46 0.35 88.66 0.56 ;
        RECT 88.415 0.56 88.705 0.76 ;
        RECT 88.46 0.76 88.66 0.97 ;
        RECT 88.415 0.97 88.705 1.17 ;
        RECT 88.46 1.17 88.66 1.38 ;
        RECT 88.415 1.38 88.705 1.58 ;
        RECT 88.46 1.58 88.66 1.79 ;
        RECT 88.415 1.79 88.705 1.99 ;
        RECT 88.46 1.99 88.66 2.485 ;
        RECT 88.415 2.485 88.705 2.685 ;
        RECT 88.46 2.685 88.66 2.895 ;
        RECT 88.415 2.895 88.705 3.095 ;
        RECT 88.46 3.095 88.66 3.305 ;
        RECT 88.415 3.305 88.705 3.505 ;
        RECT 88.46 3.505 88.66 4.055 ;
        RECT 88.415 4.055 88.705 4.255 ;
        RECT 88.46 4.255 88.66 4.465 ;
        RECT 88.415 4.465 88.705 4.665 ;
        RECT 88.46 4.665 88.66 4.875 ;
        RECT 88.415 4.875 88.705 5.075 ;
        RECT 88.46 5.075 88.66 5.57 ;
        RECT 88.415 5.57 88.705 5.77 ;
        RECT 88.46 5.77 88.66 5.98 ;
        RECT 88.415 5.98 88.705 6.18 ;
        RECT 88.46 6.18 88.66 6.39 ;
        RECT 88.415 6.39 88.705 6.59 ;
        RECT 88.46 6.59 88.66 6.8 ;
        RECT 88.415 6.8 88.705 7 ;
        RECT 88.46 7 88.66 7.21 ;
        RECT 88.415 7.21 88.705 7.41 ;
        RECT 88.46 7.41 88.66 7.71 ;
        RECT 88.415 7.71 88.705 7.91 ;
        RECT 88.46 7.91 88.66 8.12 ;
        RECT 88.415 8.12 88.705 8.32 ;
        RECT 88.46 8.32 88.66 8.53 ;
        RECT 88.415 8.53 88.705 8.73 ;
        RECT 88.46 8.73 88.66 8.94 ;
        RECT 88.415 8.94 88.705 9.14 ;
        RECT 88.46 9.14 88.66 9.35 ;
        RECT 88.415 9.35 88.705 9.55 ;
        RECT 88.46 9.55 88.66 10.045 ;
        RECT 88.415 10.045 88.705 10.245 ;
        RECT 88.46 10.245 88.66 10.455 ;
        RECT 88.415 10.455 88.705 10.655 ;
        RECT 88.46 10.655 88.66 10.865 ;
        RECT 88.415 10.865 88.705 11.065 ;
        RECT 88.46 11.065 88.66 11.615 ;
        RECT 88.415 11.615 88.705 11.815 ;
        RECT 88.46 11.815 88.66 12.025 ;
        RECT 88.415 12.025 88.705 12.225 ;
        RECT 88.46 12.225 88.66 12.435 ;
        RECT 88.415 12.435 88.705 12.635 ;
        RECT 88.46 12.635 88.66 13.13 ;
        RECT 88.415 13.13 88.705 13.33 ;
        RECT 88.46 13.33 88.66 13.54 ;
        RECT 88.415 13.54 88.705 13.74 ;
        RECT 88.46 13.74 88.66 13.95 ;
        RECT 88.415 13.95 88.705 14.15 ;
        RECT 88.46 14.15 88.66 14.36 ;
        RECT 88.415 14.36 88.705 14.56 ;
        RECT 88.46 14.56 88.66 14.77 ;
        RECT 88.415 14.77 88.705 14.97 ;
        RECT 88.46 14.97 88.66 15.27 ;
        RECT 88.415 15.27 88.705 15.47 ;
        RECT 88.46 15.47 88.66 15.68 ;
        RECT 88.415 15.68 88.705 15.88 ;
        RECT 88.46 15.88 88.66 16.09 ;
        RECT 88.415 16.09 88.705 16.29 ;
        RECT 88.46 16.29 88.66 16.5 ;
        RECT 88.415 16.5 88.705 16.7 ;
        RECT 88.46 16.7 88.66 16.91 ;
        RECT 88.415 16.91 88.705 17.11 ;
        RECT 88.46 17.11 88.66 17.605 ;
        RECT 88.415 17.605 88.705 17.805 ;
        RECT 88.46 17.805 88.66 18.015 ;
        RECT 88.415 18.015 88.705 18.215 ;
        RECT 88.46 18.215 88.66 18.425 ;
        RECT 88.415 18.425 88.705 18.625 ;
        RECT 88.46 18.625 88.66 19.175 ;
        RECT 88.415 19.175 88.705 19.375 ;
        RECT 88.46 19.375 88.66 19.585 ;
        RECT 88.415 19.585 88.705 19.785 ;
        RECT 88.46 19.785 88.66 19.995 ;
        RECT 88.415 19.995 88.705 20.195 ;
        RECT 88.46 20.195 88.66 20.69 ;
        RECT 88.415 20.69 88.705 20.89 ;
        RECT 88.46 20.89 88.66 21.1 ;
        RECT 88.415 21.1 88.705 21.3 ;
        RECT 88.46 21.3 88.66 21.51 ;
        RECT 88.415 21.51 88.705 21.71 ;
        RECT 88.46 21.71 88.66 21.92 ;
        RECT 88.415 21.92 88.705 22.12 ;
        RECT 88.46 22.12 88.66 22.33 ;
        RECT 88.415 22.33 88.705 22.53 ;
        RECT 88.46 22.53 88.66 22.83 ;
        RECT 88.415 22.83 88.705 23.03 ;
        RECT 88.46 23.03 88.66 23.24 ;
        RECT 88.415 23.24 88.705 23.44 ;
        RECT 88.46 23.44 88.66 23.65 ;
        RECT 88.415 23.65 88.705 23.85 ;
        RECT 88.46 23.85 88.66 24.06 ;
        RECT 88.415 24.06 88.705 24.26 ;
        RECT 88.46 24.26 88.66 24.47 ;
        RECT 88.415 24.47 88.705 24.67 ;
        RECT 88.46 24.67 88.66 25.165 ;
        RECT 88.415 25.165 88.705 25.365 ;
        RECT 88.46 25.365 88.66 25.575 ;
        RECT 88.415 25.575 88.705 25.775 ;
        RECT 88.46 25.775 88.66 25.985 ;
        RECT 88.415 25.985 88.705 26.185 ;
        RECT 88.46 26.185 88.66 26.735 ;
        RECT 88.415 26.735 88.705 26.935 ;
        RECT 88.46 26.935 88.66 27.145 ;
        RECT 88.415 27.145 88.705 27.345 ;
        RECT 88.46 27.345 88.66 27.555 ;
        RECT 88.415 27.555 88.705 27.755 ;
        RECT 88.46 27.755 88.66 28.25 ;
        RECT 88.415 28.25 88.705 28.45 ;
        RECT 88.46 28.45 88.66 28.66 ;
        RECT 88.415 28.66 88.705 28.86 ;
        RECT 88.46 28.86 88.66 29.07 ;
        RECT 88.415 29.07 88.705 29.27 ;
        RECT 88.46 29.27 88.66 29.48 ;
        RECT 88.415 29.48 88.705 29.68 ;
        RECT 88.46 29.68 88.66 29.89 ;
        RECT 88.415 29.89 88.705 30.09 ;
        RECT 88.46 30.09 88.66 30.39 ;
        RECT 88.415 30.39 88.705 30.59 ;
        RECT 88.46 30.59 88.66 30.8 ;
        RECT 88.415 30.8 88.705 31 ;
        RECT 88.46 31 88.66 31.21 ;
        RECT 88.415 31.21 88.705 31.41 ;
        RECT 88.46 31.41 88.66 31.62 ;
        RECT 88.415 31.62 88.705 31.82 ;
        RECT 88.46 31.82 88.66 32.03 ;
        RECT 88.415 32.03 88.705 32.23 ;
        RECT 88.46 32.23 88.66 32.725 ;
        RECT 88.415 32.725 88.705 32.925 ;
        RECT 88.46 32.925 88.66 33.135 ;
        RECT 88.415 33.135 88.705 33.335 ;
        RECT 88.46 33.335 88.66 33.545 ;
        RECT 88.415 33.545 88.705 33.745 ;
        RECT 88.46 33.745 88.66 34.295 ;
        RECT 88.415 34.295 88.705 34.495 ;
        RECT 88.46 34.495 88.66 34.705 ;
        RECT 88.415 34.705 88.705 34.905 ;
        RECT 88.46 34.905 88.66 35.115 ;
        RECT 88.415 35.115 88.705 35.315 ;
        RECT 88.46 35.315 88.66 35.81 ;
        RECT 88.415 35.81 88.705 36.01 ;
        RECT 88.46 36.01 88.66 36.22 ;
        RECT 88.415 36.22 88.705 36.42 ;
        RECT 88.46 36.42 88.66 36.63 ;
        RECT 88.415 36.63 88.705 36.83 ;
        RECT 88.46 36.83 88.66 37.04 ;
        RECT 88.415 37.04 88.705 37.24 ;
        RECT 88.46 37.24 88.66 37.45 ;
        RECT 88.415 37.45 88.705 37.65 ;
        RECT 88.46 37.65 88.66 37.95 ;
        RECT 88.415 37.95 88.705 38.15 ;
        RECT 88.46 38.15 88.66 38.36 ;
        RECT 88.415 38.36 88.705 38.56 ;
        RECT 88.46 38.56 88.66 38.77 ;
        RECT 88.415 38.77 88.705 38.97 ;
        RECT 88.46 38.97 88.66 39.18 ;
        RECT 88.415 39.18 88.705 39.38 ;
        RECT 88.46 39.38 88.66 39.59 ;
        RECT 88.415 39.59 88.705 39.79 ;
        RECT 88.46 39.79 88.66 40.285 ;
        RECT 88.415 40.285 88.705 40.485 ;
        RECT 88.46 40.485 88.66 40.695 ;
        RECT 88.415 40.695 88.705 40.895 ;
        RECT 88.46 40.895 88.66 41.105 ;
        RECT 88.415 41.105 88.705 41.305 ;
        RECT 88.46 41.305 88.66 41.855 ;
        RECT 88.415 41.855 88.705 42.055 ;
        RECT 88.46 42.055 88.66 42.265 ;
        RECT 88.415 42.265 88.705 42.465 ;
        RECT 88.46 42.465 88.66 42.675 ;
        RECT 88.415 42.675 88.705 42.875 ;
        RECT 88.46 42.875 88.66 43.37 ;
        RECT 88.415 43.37 88.705 43.57 ;
        RECT 88.46 43.57 88.66 43.78 ;
        RECT 88.415 43.78 88.705 43.98 ;
        RECT 88.46 43.98 88.66 44.19 ;
        RECT 88.415 44.19 88.705 44.39 ;
        RECT 88.46 44.39 88.66 44.6 ;
        RECT 88.415 44.6 88.705 44.8 ;
        RECT 88.46 44.8 88.66 45.01 ;
        RECT 88.415 45.01 88.705 45.21 ;
        RECT 88.46 45.21 88.66 45.51 ;
        RECT 88.415 45.51 88.705 45.71 ;
        RECT 88.46 45.71 88.66 45.92 ;
        RECT 88.415 45.92 88.705 46.12 ;
        RECT 88.46 46.12 88.66 46.33 ;
        RECT 88.415 46.33 88.705 46.53 ;
        RECT 88.46 46.53 88.66 46.74 ;
        RECT 88.415 46.74 88.705 46.94 ;
        RECT 88.46 46.94 88.66 47.15 ;
        RECT 88.415 47.15 88.705 47.35 ;
        RECT 88.46 47.35 88.66 47.845 ;
        RECT 88.415 47.845 88.705 48.045 ;
        RECT 88.46 48.045 88.66 48.255 ;
        RECT 88.415 48.255 88.705 48.455 ;
        RECT 88.46 48.455 88.66 48.665 ;
        RECT 88.415 48.665 88.705 48.865 ;
        RECT 88.46 48.865 88.66 49.415 ;
        RECT 88.415 49.415 88.705 49.615 ;
        RECT 88.46 49.615 88.66 49.825 ;
        RECT 88.415 49.825 88.705 50.025 ;
        RECT 88.46 50.025 88.66 50.235 ;
        RECT 88.415 50.235 88.705 50.435 ;
        RECT 88.46 50.435 88.66 50.93 ;
        RECT 88.415 50.93 88.705 51.13 ;
        RECT 88.46 51.13 88.66 51.34 ;
        RECT 88.415 51.34 88.705 51.54 ;
        RECT 88.46 51.54 88.66 51.75 ;
        RECT 88.415 51.75 88.705 51.95 ;
        RECT 88.46 51.95 88.66 52.16 ;
        RECT 88.415 52.16 88.705 52.36 ;
        RECT 88.46 52.36 88.66 52.57 ;
        RECT 88.415 52.57 88.705 52.77 ;
        RECT 88.46 52.77 88.66 53.07 ;
        RECT 88.415 53.07 88.705 53.27 ;
        RECT 88.46 53.27 88.66 53.48 ;
        RECT 88.415 53.48 88.705 53.68 ;
        RECT 88.46 53.68 88.66 53.89 ;
        RECT 88.415 53.89 88.705 54.09 ;
        RECT 88.46 54.09 88.66 54.3 ;
        RECT 88.415 54.3 88.705 54.5 ;
        RECT 88.46 54.5 88.66 54.71 ;
        RECT 88.415 54.71 88.705 54.91 ;
        RECT 88.46 54.91 88.66 55.405 ;
        RECT 88.415 55.405 88.705 55.605 ;
        RECT 88.46 55.605 88.66 55.815 ;
        RECT 88.415 55.815 88.705 56.015 ;
        RECT 88.46 56.015 88.66 56.225 ;
        RECT 88.415 56.225 88.705 56.425 ;
        RECT 88.46 56.425 88.66 56.975 ;
        RECT 88.415 56.975 88.705 57.175 ;
        RECT 88.46 57.175 88.66 57.385 ;
        RECT 88.415 57.385 88.705 57.585 ;
        RECT 88.46 57.585 88.66 57.795 ;
        RECT 88.415 57.795 88.705 57.995 ;
        RECT 88.46 57.995 88.66 58.49 ;
        RECT 88.415 58.49 88.705 58.69 ;
        RECT 88.46 58.69 88.66 58.9 ;
        RECT 88.415 58.9 88.705 59.1 ;
        RECT 88.46 59.1 88.66 59.31 ;
        RECT 88.415 59.31 88.705 59.51 ;
        RECT 88.46 59.51 88.66 59.72 ;
        RECT 88.415 59.72 88.705 59.92 ;
        RECT 88.46 59.92 88.66 60.13 ;
        RECT 88.415 60.13 88.705 60.33 ;
        RECT 88.46 60.33 88.66 60.63 ;
        RECT 88.415 60.63 88.705 60.83 ;
        RECT 88.46 60.83 88.66 61.04 ;
        RECT 88.415 61.04 88.705 61.24 ;
        RECT 88.46 61.24 88.66 61.45 ;
        RECT 88.415 61.45 88.705 61.65 ;
        RECT 88.46 61.65 88.66 61.86 ;
        RECT 88.415 61.86 88.705 62.06 ;
    END
  END SCK
  PIN SCKN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 89.18 0 89.38 0.15 ;
        RECT 89.135 0.15 89.425 0.35 ;
        RECT 89.18 0.35 89.38 0.56 ;
        RECT 89.135 0.56 89.425 0.76 ;
        RECT 89.18 0.76 89.38 0.97 ;
        RECT 89.135 0.97 89.425 1.17 ;
        RECT 89.18 1.17 89.38 1.38 ;
        RECT 89.135 1.38 89.425 1.58 ;
        RECT 89.18 1.58 89.38 1.79 ;
        RECT 89.135 1.79 89.425 1.99 ;
        RECT 89.18 1.99 89.38 2.485 ;
        RECT 89.135 2.485 89.425 2.685 ;
        RECT 89.18 2.685 89.38 2.895 ;
        RECT 89.135 2.895 89.425 3.095 ;
        RECT 89.18 3.095 89.38 3.305 ;
        RECT 89.135 3.305 89.425 3.505 ;
        RECT 89.18 3.505 89.38 4.055 ;
        RECT 89.135 4.055 89.425 4.255 ;
        RECT 89.18 4.255 89.38 4.465 ;
        RECT 89.135 4.465 89.425 4.665 ;
        RECT 89.18 4.665 89.38 4.875 ;
        RECT 89.135 4.875 89.425 5.075 ;
        RECT 89.18 5.075 89.38 5.57 ;
        RECT 89.135 5.57 89.425 5.77 ;
        RECT 89.18 5.77 89.38 5.98 ;
        RECT 89.135 5.98 89.425 6.18 ;
        RECT 89.18 6.18 89.38 6.39 ;
        RECT 89.135 6.39 89.425 6.59 ;
        RECT 89.18 6.59 89.38 6.8 ;
        RECT 89.135 6.8 89.425 7 ;
        RECT 89.18 7 89.38 7.21 ;
        RECT 89.135 7.21 89.425 7.41 ;
        RECT 89.18 7.41 89.38 7.71 ;
        RECT 89.135 7.71 89.425 7.91 ;
        RECT 89.18 7.91 89.38 8.12 ;
        RECT 89.135 8.12 89.425 8.32 ;
        RECT 89.18 8.32 89.38 8.53 ;
        RECT 89.135 8.53 89.425 8.73 ;
        RECT 89.18 8.73 89.38 8.94 ;
        RECT 89.135 8.94 89.425 9.14 ;
        RECT 89.18 9.14 89.38 9.35 ;
        RECT 89.135 9.35 89.425 9.55 ;
        RECT 89.18 9.55 89.38 10.045 ;
        RECT 89.135 10.045 89.425 10.245 ;
        RECT 89.18 10.245 89.38 10.455 ;
        RECT 89.135 10.455 89.425 10.655 ;
        RECT 89.18 10.655 89.38 10.865 ;
        RECT 89.135 10.865 89.425 11.065 ;
        RECT 89.18 11.065 89.38 11.615 ;
        RECT 89.135 11.615 89.425 11.815 ;
        RECT 89.18 11.815 89.38 12.025 ;
        RECT 89.135 12.025 89.425 12.225 ;
        RECT 89.18 12.225 89.38 12.435 ;
        RECT 89.135 12.435 89.425 12.635 ;
        RECT 89.18 12.635 89.38 13.13 ;
        RECT 89.135 13.13 89.425 13.33 ;
        RECT 89.18 13.33 89.38 13.54 ;
        RECT 89.135 13.54 89.425 13.74 ;
        RECT 89.18 13.74 89.38 13.95 ;
        RECT 89.135 13.95 89.425 14.15 ;
        RECT 89.18 14.15 89.38 14.36 ;
        RECT 89.135 14.36 89.425 14.56 ;
        RECT 89.18 14.56 89.38 14.77 ;
        RECT 89.135 14.77 89.425 14.97 ;
        RECT 89.18 14.97 89.38 15.27 ;
        RECT 89.135 15.27 89.425 15.47 ;
        RECT 89.18 15.47 89.38 15.68 ;
        RECT 89.135 15.68 89.425 15.88 ;
        RECT 89.18 15.88 89.38 16.09 ;
        RECT 89.135 16.09 89.425 16.29 ;
        RECT 89.18 16.29 89.38 16.5 ;
        RECT 89.135 16.5 89.425 16.7 ;
        RECT 89.18 16.7 89.38 16.91 ;
        RECT 89.135 16.91 89.425 17.11 ;
        RECT 89.18 17.11 89.38 17.605 ;
        RECT 89.135 17.605 89.425 17.805 ;
        RECT 89.18 17.805 89.38 18.015 ;
        RECT 89.135 18.015 89.425 18.215 ;
        RECT 89.18 18.215 89.38 18.425 ;
        RECT 89.135 18.425 89.425 18.625 ;
        RECT 89.18 18.625 89.38 19.175 ;
        RECT 89.135 19.175 89.425 19.375 ;
        RECT 89.18 19.375 89.38 19.585 ;
        RECT 89.135 19.585 89.425 19.785 ;
        RECT 89.18 19.785 89.38 19.995 ;
        RECT 89.135 19.995 89.425 20.195 ;
        RECT 89.18 20.195 89.38 20.69 ;
        RECT 89.135 20.69 89.425 20.89 ;
        RECT 89.18 20.89 89.38 21.1 ;
        RECT 89.135 21.1 89.425 21.3 ;
        RECT 89.18 21.3 89.38 21.51 ;
        RECT 89.135 21.51 89.425 21.71 ;
        RECT 89.18 21.71 89.38 21.92 ;
        RECT 89.135 21.92 89.425 22.12 ;
        RECT 89.18 22.12 89.38 22.33 ;
        RECT 89.135 22.33 89.425 22.53 ;
        RECT 89.18 22.53 89.38 22.83 ;
        RECT 89.135 22.83 89.425 23.03 ;
        RECT 89.18 23.03 89.38 23.24 ;
        RECT 89.135 23.24 89.425 23.44 ;
        RECT 89.18 23.44 89.38 23.65 ;
        RECT 89.135 23.65 89.425 23.85 ;
        RECT 89.18 23.85 89.38 24.06 ;
        RECT 89.135 24.06 89.425 24.26 ;
        RECT 89.18 24.26 89.38 24.47 ;
        RECT 89.135 24.47 89.425 24.67 ;
        RECT 89.18 24.67 89.38 25.165 ;
        RECT 89.135 25.165 89.425 25.365 ;
        RECT 89.18 25.365 89.38 25.575 ;
        RECT 89.135 25.575 89.425 25.775 ;
        RECT 89.18 25.775 89.38 25.985 ;
        RECT 89.135 25.985 89.425 26.185 ;
        RECT 89.18 26.185 89.38 26.735 ;
        RECT 89.135 26.735 89.425 26.935 ;
        RECT 89.18 26.935 89.38 27.145 ;
        RECT 89.135 27.145 89.425 27.345 ;
        RECT 89.18 27.345 89.38 27.555 ;
        RECT 89.135 27.555 89.425 27.755 ;
        RECT 89.18 27.755 89.38 28.25 ;
        RECT 89.135 28.25 89.425 28.45 ;
        RECT 89.18 28.45 89.38 28.66 ;
        RECT 89.135 28.66 89.425 28.86 ;
        RECT 89.18 28.86 89.38 29.07 ;
        RECT 89.135 29.07 89.425 29.27 ;
        RECT 89.18 29.27 89.38 29.48 ;
        RECT 89.135 29.48 89.425 29.68 ;
        RECT 89.18 29.68 89.38 29.89 ;
        RECT 89.135 29.89 89.425 30.09 ;
        RECT 89.18 30.09 89.38 30.39 ;
        RECT 89.135 30.39 89.425 30.59 ;
        RECT 89.18 30.59 89.38 30.8 ;
        RECT 89.135 30.8 89.425 31 ;
        RECT 89.18 31 89.38 31.21 ;
        RECT 89.135 31.21 89.425 31.41 ;
        RECT 89.18 31.41 89.38 31.62 ;
        RECT 89.135 31.62 89.425 31.82 ;
        RECT 89.18 31.82 89.38 32.03 ;
        RECT 89.135 32.03 89.425 32.23 ;
        RECT 89.18 32.23 89.38 32.725 ;
        RECT 89.135 32.725 89.425 32.925 ;
        RECT 89.18 32.925 89.38 33.135 ;
        RECT 89.135 33.135 89.425 33.335 ;
        RECT 89.18 33.335 89.38 33.545 ;
        RECT 89.135 33.545 89.425 33.745 ;
        RECT 89.18 33.745 89.38 34.295 ;
        RECT 89.135 34.295 89.425 34.495 ;
        RECT 89.18 34.495 89.38 34.705 ;
        RECT 89.135 34.705 89.425 34.905 ;
        RECT 89.18 34.905 89.38 35.115 ;
        RECT 89.135 35.115 89.425 35.315 ;
        RECT 89.18 35.315 89.38 35.81 ;
        RECT 89.135 35.81 89.425 36.01 ;
        RECT 89.18 36.01 89.38 36.22 ;
        RECT 89.135 36.22 89.425 36.42 ;
        RECT 89.18 36.42 89.38 36.63 ;
        RECT 89.135 36.63 89.425 36.83 ;
        RECT 89.18 36.83 89.38 37.04 ;
        RECT 89.135 37.04 89.425 37.24 ;
        RECT 89.18 37.24 89.38 37.45 ;
        RECT 89.135 37.45 89.425 37.65 ;
        RECT 89.18 37.65 89.38 37.95 ;
        RECT 89.135 37.95 89.425 38.15 ;
        RECT 89.18 38.15 89.38 38.36 ;
        RECT 89.135 38.36 89.425 38.56 ;
        RECT 89.18 38.56 89.38 38.77 ;
        RECT 89.135 38.77 89.425 38.97 ;
        RECT 89.18 38.97 89.38 39.18 ;
        RECT 89.135 39.18 89.425 39.38 ;
        RECT 89.18 39.38 89.38 39.59 ;
        RECT 89.135 39.59 89.425 39.79 ;
        RECT 89.18 39.79 89.38 40.285 ;
        RECT 89.135 40.285 89.425 40.485 ;
        RECT 89.18 40.485 89.38 40.695 ;
        RECT 89.135 40.695 89.425 40.895 ;
        RECT 89.18 40.895 89.38 41.105 ;
        RECT 89.135 41.105 89.425 41.305 ;
        RECT 89.18 41.305 89.38 41.855 ;
        RECT 89.135 41.855 89.425 42.055 ;
        RECT 89.18 42.055 89.38 42.265 ;
        RECT 89.135 42.265 89.425 42.465 ;
        RECT 89.18 42.465 89.38 42.675 ;
        RECT 89.135 42.675 89.425 42.875 ;
        RECT 89.18 42.875 89.38 43.37 ;
        RECT 89.135 43.37 89.425 43.57 ;
        RECT 89.18 43.57 89.38 43.78 ;
        RECT 89.135 43.78 89.425 43.98 ;
        RECT 89.18 43.98 89.38 44.19 ;
        RECT 89.135 44.19 89.425 44.39 ;
        RECT 89.18 44.39 89.38 44.6 ;
        RECT 89.135 44.6 89.425 44.8 ;
        RECT 89.18 44.8 89.38 45.01 ;
        RECT 89.135 45.01 89.425 45.21 ;
        RECT 89.18 45.21 89.38 45.51 ;
        RECT 89.135 45.51 89.425 45.71 ;
        RECT 89.18 45.71 89.38 45.92 ;
        RECT 89.135 45.92 89.425 46.12 ;
        RECT 89.18 46.12 89.38 46.33 ;
        RECT 89.135 46.33 89.425 46.53 ;
        RECT 89.18 46.53 89.38 46.74 ;
        RECT 89.135 46.74 89.425 46.94 ;
        RECT 89.18 46.94 89.38 47.15 ;
        RECT 89.135 47.15 89.425 47.35 ;
        RECT 89.18 47.35 89.38 47.845 ;
        RECT 89.135 47.845 89.425 48.045 ;
        RECT 89.18 48.045 89.38 48.255 ;
        RECT 89.135 48.255 89.425 48.455 ;
        RECT 89.18 48.455 89.38 48.665 ;
        RECT 89.135 48.665 89.425 48.865 ;
        RECT 89.18 48.865 89.38 49.415 ;
        RECT 89.135 49.415 89.425 49.615 ;
        RECT 89.18 49.615 89.38 49.825 ;
        RECT 89.135 49.825 89.425 50.025 ;
        RECT 89.18 50.025 89.38 50.235 ;
        RECT 89.135 50.235 89.425 50.435 ;
        RECT 89.18 50.435 89.38 50.93 ;
        RECT 89.135 50.93 89.425 51.13 ;
        RECT 89.18 51.13 89.38 51.34 ;
        RECT 89.135 51.34 89.425 51.54 ;
        RECT 89.18 51.54 89.38 51.75 ;
        RECT 89.135 51.75 89.425 51.95 ;
        RECT 89.18 51.95 89.38 52.16 ;
        RECT 89.135 52.16 89.425 52.36 ;
        RECT 89.18 52.36 89.38 52.57 ;
        RECT 89.135 52.57 89.425 52.77 ;
        RECT 89.18 52.77 89.38 53.07 ;
        RECT 89.135 53.07 89.425 53.27 ;
        RECT 89.18 53.27 89.38 53.48 ;
        RECT 89.135 53.48 89.425 53.68 ;
        RECT 89.18 53.68 89.38 53.89 ;
        RECT 89.135 53.89 89.425 54.09 ;
        RECT 89.18 54.09 89.38 54.3 ;
        RECT 89.135 54.3 89.425 54.5 ;
        RECT 89.18 54.5 89.38 54.71 ;
        RECT 89.135 54.71 89.425 54.91 ;
        RECT 89.18 54.91 89.38 55.405 ;
        RECT 89.135 55.405 89.425 55.605 ;
        RECT 89.18 55.605 89.38 55.815 ;
        RECT 89.135 55.815 89.425 56.015 ;
        RECT 89.18 56.015 89.38 56.225 ;
        RECT 89.135 56.225 89.425 56.425 ;
        RECT 89.18 56.425 89.38 56.975 ;
        RECT 89.135 56.975 89.425 57.175 ;
        RECT 89.18 57.175 89.38 57.385 ;
        RECT 89.135 57.385 89.425 57.585 ;
        RECT 89.18 57.585 89.38 57.795 ;
        RECT 89.135 57.795 89.425 57.995 ;
        RECT 89.18 57.995 89.38 58.49 ;
        RECT 89.135 58.49 89.425 58.69 ;
        RECT 89.18 58.69 89.38 58.9 ;
        RECT 89.135 58.9 89.425 59.1 ;
        RECT 89.18 59.1 89.38 59.31 ;
        RECT 89.135 59.31 89.425 59.51 ;
        RECT 89.18 59.51 89.38 59.72 ;
        RECT 89.135 59.72 89.425 59.92 ;
        RECT 89.18 59.92 89.38 60.13 ;
        RECT 89.135 60.13 89.425 60.33 ;
        RECT 89.18 60.33 89.38 60.63 ;
        RECT 89.135 60.63 89.425 60.83 ;
        RECT 89.18 60.83 89.38 61.04 ;
        RECT 89.135 61.04 89.425 61.24 ;
        RECT 89.18 61.24 89.38 61.45 ;
        RECT 89.135 61.45 89.425 61.65 ;
        RECT 89.18 61.65 89.38 61.86 ;
        RECT 89.135 61.86 89.425 62.06 ;
        RECT 89.18 62.06 89.38 62.27 ;
        RECT 89.135 62.27 89.425 62.47 ;
    END
  END SCKN
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 89.9 0 90.1 0.15 ;
        RECT 89.855 0.15 90.145 0.35 ;
        RECT 89.9 0.35 90.1 0.56 ;
        RECT 89.855 0.56 90.145 0.76 ;
    END
  END CK
  PIN CKN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 90.62 0 90.82 0.15 ;
        RECT 90.575 0.15 90.865 0.35 ;
        RECT 90.62 0.35 90.82 0.56 ;
        RECT 90.575 0.56 90.865 0.76 ;
        RECT 90.62 0.76 90.82 0.97 ;
        RECT 90.575 0.97 90.865 1.17 ;
    END
  END CKN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 88.46 63.54 88.66 63.785 ;
        RECT 88.415 63.785 88.705 63.985 ;
        RECT 88.46 63.985 88.66 64.26 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 89.135 63.375 89.425 63.575 ;
        RECT 89.18 63.575 89.38 63.785 ;
        RECT 89.135 63.785 89.425 63.985 ;
        RECT 89.18 63.985 89.38 64.26 ;
    END
  END QN
  OBS
      LAYER Metal1 ;
        RECT 0 0 92.16 64.26 ;
      LAYER Metal2 ;
        RECT 0 0 92.16 64.26 ;
      LAYER Metal3 ;
        RECT 0 0 0.365 60.79 ;
        RECT 1.075 0 1.61 3.47 ;
        RECT 2.23 0 2.81 3.47 ;
        RECT 3.43 0 4.01 64.26 ;
        RECT 4.63 0 92.16 64.26 ;
        RECT 0.365 0.425 0.41 7.25 ;
        RECT 1.03 0.425 1.075 7.25 ;
        RECT 1.075 3.47 1.565 57.01 ;
        RECT 2.275 3.47 2.81 64.26 ;
        RECT 1.565 4.09 1.61 11.03 ;
        RECT 2.23 4.09 2.275 11.03 ;
        RECT 0.365 7.87 0.41 14.81 ;
        RECT 1.03 7.87 1.075 14.81 ;
        RECT 1.565 11.65 1.61 18.59 ;
        RECT 2.23 11.65 2.275 18.59 ;
        RECT 0.365 15.43 0.41 22.37 ;
        RECT 1.03 15.43 1.075 22.37 ;
        RECT 1.565 19.21 1.61 26.15 ;
        RECT 2.23 19.21 2.275 26.15 ;
        RECT 0.365 22.99 0.41 29.93 ;
        RECT 1.03 22.99 1.075 29.93 ;
        RECT 1.565 26.77 1.61 33.71 ;
        RECT 2.23 26.77 2.275 33.71 ;
        RECT 0.365 30.55 0.41 37.49 ;
        RECT 1.03 30.55 1.075 37.49 ;
        RECT 1.565 34.33 1.61 41.27 ;
        RECT 2.23 34.33 2.275 41.27 ;
        RECT 0.365 38.11 0.41 45.05 ;
        RECT 1.03 38.11 1.075 45.05 ;
        RECT 1.565 41.89 1.61 48.83 ;
        RECT 2.23 41.89 2.275 48.83 ;
        RECT 0.365 45.67 0.41 52.61 ;
        RECT 1.03 45.67 1.075 52.61 ;
        RECT 1.565 49.45 1.61 56.39 ;
        RECT 2.23 49.45 2.275 56.39 ;
        RECT 0.365 53.23 0.41 60.17 ;
        RECT 1.03 53.23 1.075 60.17 ;
        RECT 1.075 57.01 1.61 60.79 ;
        RECT 2.23 57.01 2.275 63.835 ;
        RECT 0 60.79 0.41 64.26 ;
        RECT 1.03 60.79 1.61 63.835 ;
        RECT 1.03 63.835 1.565 64.26 ;
      LAYER Metal4 ;
        RECT 0.595 0 0.605 2.2 ;
        RECT 1.315 0 1.325 2.2 ;
        RECT 2.035 0 2.045 1.79 ;
        RECT 2.755 0 88.205 1.79 ;
        RECT 88.915 0 88.925 2.2 ;
        RECT 89.635 0 89.645 0.97 ;
        RECT 90.355 0 90.365 1.38 ;
        RECT 91.075 0 92.16 64.26 ;
        RECT 0 0.97 0.595 2.2 ;
        RECT 89.635 0.97 90.355 1.38 ;
        RECT 89.635 1.38 91.075 64.195 ;
        RECT 2.035 1.79 88.205 2.2 ;
        RECT 0 2.2 1.37 2.275 ;
        RECT 1.99 2.2 88.25 2.275 ;
        RECT 88.87 2.2 88.97 2.275 ;
        RECT 89.59 2.2 89.635 2.275 ;
        RECT 0 2.275 1.325 2.895 ;
        RECT 2.035 2.275 88.205 2.895 ;
        RECT 88.915 2.275 88.925 3.715 ;
        RECT 0 2.895 88.205 62.27 ;
        RECT 88.205 3.715 88.25 3.845 ;
        RECT 88.87 3.715 88.97 3.845 ;
        RECT 89.59 3.715 89.635 3.845 ;
        RECT 88.915 3.845 88.925 5.285 ;
        RECT 88.205 5.285 88.25 5.36 ;
        RECT 88.87 5.285 88.97 5.36 ;
        RECT 89.59 5.285 89.635 5.36 ;
        RECT 88.915 5.36 88.925 9.76 ;
        RECT 88.205 9.76 88.25 9.835 ;
        RECT 88.87 9.76 88.97 9.835 ;
        RECT 89.59 9.76 89.635 9.835 ;
        RECT 88.915 9.835 88.925 11.275 ;
        RECT 88.205 11.275 88.25 11.405 ;
        RECT 88.87 11.275 88.97 11.405 ;
        RECT 89.59 11.275 89.635 11.405 ;
        RECT 88.915 11.405 88.925 12.845 ;
        RECT 88.205 12.845 88.25 12.92 ;
        RECT 88.87 12.845 88.97 12.92 ;
        RECT 89.59 12.845 89.635 12.92 ;
        RECT 88.915 12.92 88.925 17.32 ;
        RECT 88.205 17.32 88.25 17.395 ;
        RECT 88.87 17.32 88.97 17.395 ;
        RECT 89.59 17.32 89.635 17.395 ;
        RECT 88.915 17.395 88.925 18.835 ;
        RECT 88.205 18.835 88.25 18.965 ;
        RECT 88.87 18.835 88.97 18.965 ;
        RECT 89.59 18.835 89.635 18.965 ;
        RECT 88.915 18.965 88.925 20.405 ;
        RECT 88.205 20.405 88.25 20.48 ;
        RECT 88.87 20.405 88.97 20.48 ;
        RECT 89.59 20.405 89.635 20.48 ;
        RECT 88.915 20.48 88.925 24.88 ;
        RECT 88.205 24.88 88.25 24.955 ;
        RECT 88.87 24.88 88.97 24.955 ;
        RECT 89.59 24.88 89.635 24.955 ;
        RECT 88.915 24.955 88.925 26.395 ;
        RECT 88.205 26.395 88.25 26.525 ;
        RECT 88.87 26.395 88.97 26.525 ;
        RECT 89.59 26.395 89.635 26.525 ;
        RECT 88.915 26.525 88.925 27.965 ;
        RECT 88.205 27.965 88.25 28.04 ;
        RECT 88.87 27.965 88.97 28.04 ;
        RECT 89.59 27.965 89.635 28.04 ;
        RECT 88.915 28.04 88.925 32.44 ;
        RECT 88.205 32.44 88.25 32.515 ;
        RECT 88.87 32.44 88.97 32.515 ;
        RECT 89.59 32.44 89.635 32.515 ;
        RECT 88.915 32.515 88.925 33.955 ;
        RECT 88.205 33.955 88.25 34.085 ;
        RECT 88.87 33.955 88.97 34.085 ;
        RECT 89.59 33.955 89.635 34.085 ;
        RECT 88.915 34.085 88.925 35.525 ;
        RECT 88.205 35.525 88.25 35.6 ;
        RECT 88.87 35.525 88.97 35.6 ;
        RECT 89.59 35.525 89.635 35.6 ;
        RECT 88.915 35.6 88.925 40 ;
        RECT 88.205 40 88.25 40.075 ;
        RECT 88.87 40 88.97 40.075 ;
        RECT 89.59 40 89.635 40.075 ;
        RECT 88.915 40.075 88.925 41.515 ;
        RECT 88.205 41.515 88.25 41.645 ;
        RECT 88.87 41.515 88.97 41.645 ;
        RECT 89.59 41.515 89.635 41.645 ;
        RECT 88.915 41.645 88.925 43.085 ;
        RECT 88.205 43.085 88.25 43.16 ;
        RECT 88.87 43.085 88.97 43.16 ;
        RECT 89.59 43.085 89.635 43.16 ;
        RECT 88.915 43.16 88.925 47.56 ;
        RECT 88.205 47.56 88.25 47.635 ;
        RECT 88.87 47.56 88.97 47.635 ;
        RECT 89.59 47.56 89.635 47.635 ;
        RECT 88.915 47.635 88.925 49.075 ;
        RECT 88.205 49.075 88.25 49.205 ;
        RECT 88.87 49.075 88.97 49.205 ;
        RECT 89.59 49.075 89.635 49.205 ;
        RECT 88.915 49.205 88.925 50.645 ;
        RECT 88.205 50.645 88.25 50.72 ;
        RECT 88.87 50.645 88.97 50.72 ;
        RECT 89.59 50.645 89.635 50.72 ;
        RECT 88.915 50.72 88.925 55.12 ;
        RECT 88.205 55.12 88.25 55.195 ;
        RECT 88.87 55.12 88.97 55.195 ;
        RECT 89.59 55.12 89.635 55.195 ;
        RECT 88.915 55.195 88.925 56.635 ;
        RECT 88.205 56.635 88.25 56.765 ;
        RECT 88.87 56.635 88.97 56.765 ;
        RECT 89.59 56.635 89.635 56.765 ;
        RECT 88.915 56.765 88.925 58.205 ;
        RECT 88.205 58.205 88.25 58.28 ;
        RECT 88.87 58.205 88.97 58.28 ;
        RECT 89.59 58.205 89.635 58.28 ;
        RECT 88.915 58.28 88.925 62.68 ;
        RECT 0 62.27 88.915 62.68 ;
        RECT 0 62.68 89.635 63.165 ;
        RECT 0 63.165 88.87 63.33 ;
        RECT 88.87 63.165 88.925 63.575 ;
        RECT 0 63.33 88.25 63.575 ;
        RECT 0 63.575 88.205 64.195 ;
        RECT 88.915 63.575 88.925 64.195 ;
        RECT 0 64.195 88.25 64.26 ;
        RECT 88.87 64.195 88.97 64.26 ;
        RECT 89.59 64.195 91.075 64.26 ;
      LAYER Metal5 ;
        RECT 0 0 92.16 64.26 ;
  END
END mcml_ripple16_x1

END LIBRARY
