VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_cbit_x1
  CLASS BLOCK ;
  FOREIGN mcml_cbit_x1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 83.52 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 83.52 0.22 ;
        RECT 4.31 0.22 4.47 1.34 ;
        RECT 31.43 0.22 31.59 1.34 ;
        RECT 58.07 0.22 58.23 1.34 ;
        RECT 78.95 0.22 79.11 1.34 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 9.79 2.44 9.95 3.56 ;
        RECT 12.91 2.44 13.07 3.56 ;
        RECT 22.27 2.44 22.43 3.56 ;
        RECT 25.39 2.44 25.55 3.56 ;
        RECT 42.67 2.44 42.83 3.56 ;
        RECT 45.79 2.44 45.95 3.56 ;
        RECT 63.55 2.44 63.71 3.56 ;
        RECT 66.67 2.44 66.83 3.56 ;
        RECT 0 3.56 83.52 4 ;
    END
  END VDD
  PIN SN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.44 0.585 3.34 ;
      LAYER Metal2 ;
        RECT 0.38 0.105 0.58 1.34 ;
    END
  END SN
  PIN S
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.655 0.44 5.865 3.34 ;
      LAYER Metal2 ;
        RECT 5.66 2.44 5.86 3.675 ;
    END
  END S
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 42.16 0.44 42.32 0.515 ;
        RECT 42.135 0.515 42.345 0.805 ;
        RECT 42.16 0.805 42.32 3.34 ;
      LAYER Metal2 ;
        RECT 42.14 0.105 42.34 1.34 ;
    END
  END QN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 45.28 0.44 45.44 2.44 ;
        RECT 45.255 2.44 45.465 2.73 ;
        RECT 45.28 2.73 45.44 3.34 ;
      LAYER Metal2 ;
        RECT 45.26 2.44 45.46 3.675 ;
    END
  END Q
  PIN SIN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.015 0.44 15.225 3.34 ;
    END
  END SIN
  PIN SI
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.135 0.44 18.345 3.34 ;
    END
  END SI
  PIN SCK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 62.535 0.44 62.745 3.34 ;
    END
  END SCK
  PIN SCKN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 65.655 0.44 65.865 3.34 ;
    END
  END SCKN
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 68.775 0.44 68.985 3.34 ;
    END
  END CK
  PIN CKN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 71.895 0.44 72.105 3.34 ;
    END
  END CKN
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 4.215 1.52 4.565 1.78 ;
        RECT 31.335 1.52 31.685 1.78 ;
        RECT 57.975 1.52 58.325 1.78 ;
        RECT 78.855 1.52 79.205 1.78 ;
      LAYER Metal2 ;
        RECT 0 1.55 83.52 1.75 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 9.695 2 10.045 2.26 ;
        RECT 12.815 2 13.165 2.26 ;
        RECT 22.175 2 22.525 2.26 ;
        RECT 25.295 2 25.645 2.26 ;
        RECT 42.575 2 42.925 2.26 ;
        RECT 45.695 2 46.045 2.26 ;
        RECT 63.455 2 63.805 2.26 ;
        RECT 66.575 2 66.925 2.26 ;
      LAYER Metal2 ;
        RECT 0 2.03 83.52 2.23 ;
    END
  END RFP
  OBS
      LAYER Metal1 ;
        RECT 0.88 0.44 1.04 0.925 ;
        RECT 1.39 0.44 1.55 0.515 ;
        RECT 1.9 0.44 2.06 0.925 ;
        RECT 2.41 0.44 2.57 0.515 ;
        RECT 2.92 0.44 3.08 0.925 ;
        RECT 3.43 0.44 3.59 0.515 ;
        RECT 5.19 0.44 5.35 0.515 ;
        RECT 6.16 0.44 6.32 0.515 ;
        RECT 6.67 0.44 6.83 0.515 ;
        RECT 7.18 0.44 7.34 0.515 ;
        RECT 7.69 0.44 7.85 0.515 ;
        RECT 8.2 0.44 8.36 0.515 ;
        RECT 8.775 0.44 8.985 3.34 ;
        RECT 9.28 0.44 9.44 2.85 ;
        RECT 9.79 0.44 9.95 0.925 ;
        RECT 10.3 0.44 10.46 2.85 ;
        RECT 10.81 0.44 10.97 0.925 ;
        RECT 11.32 0.44 11.48 2.85 ;
        RECT 11.895 0.44 12.105 3.34 ;
        RECT 12.4 0.44 12.56 2.44 ;
        RECT 12.91 0.44 13.07 0.925 ;
        RECT 13.42 0.44 13.58 2.44 ;
        RECT 13.93 0.44 14.09 0.925 ;
        RECT 14.44 0.44 14.6 2.44 ;
        RECT 15.52 0.44 15.68 2.44 ;
        RECT 16.03 0.44 16.19 0.515 ;
        RECT 16.54 0.44 16.7 2.44 ;
        RECT 17.05 0.44 17.21 0.515 ;
        RECT 17.56 0.44 17.72 2.44 ;
        RECT 18.64 0.44 18.8 2.85 ;
        RECT 19.15 0.44 19.31 0.515 ;
        RECT 19.66 0.44 19.82 2.85 ;
        RECT 20.17 0.44 20.33 0.515 ;
        RECT 20.68 0.44 20.84 2.85 ;
        RECT 21.255 0.44 21.465 3.34 ;
        RECT 21.76 0.44 21.92 0.925 ;
        RECT 22.27 0.44 22.43 0.515 ;
        RECT 22.78 0.44 22.94 0.925 ;
        RECT 23.29 0.44 23.45 0.515 ;
        RECT 23.8 0.44 23.96 0.925 ;
        RECT 24.375 0.44 24.585 3.34 ;
        RECT 24.88 0.44 25.04 2.44 ;
        RECT 25.39 0.44 25.55 0.515 ;
        RECT 25.9 0.44 26.06 2.44 ;
        RECT 26.41 0.44 26.57 0.515 ;
        RECT 26.92 0.44 27.08 2.44 ;
        RECT 27.495 0.44 27.705 3.34 ;
        RECT 28 0.44 28.16 0.515 ;
        RECT 28.51 0.44 28.67 0.925 ;
        RECT 29.02 0.44 29.18 0.515 ;
        RECT 29.53 0.44 29.69 0.925 ;
        RECT 30.04 0.44 30.2 0.515 ;
        RECT 30.55 0.44 30.71 0.925 ;
        RECT 32.31 0.44 32.47 0.925 ;
        RECT 32.775 0.44 32.985 3.34 ;
        RECT 33.28 0.44 33.44 0.515 ;
        RECT 33.79 0.44 33.95 0.925 ;
        RECT 34.3 0.44 34.46 0.515 ;
        RECT 34.81 0.44 34.97 0.925 ;
        RECT 35.32 0.44 35.48 0.515 ;
        RECT 35.895 0.44 36.105 3.34 ;
        RECT 36.4 0.44 36.56 2.44 ;
        RECT 36.91 0.44 37.07 0.515 ;
        RECT 37.42 0.44 37.58 2.44 ;
        RECT 37.93 0.44 38.09 0.515 ;
        RECT 38.44 0.44 38.6 2.44 ;
        RECT 39.04 0.44 39.2 0.925 ;
        RECT 39.55 0.44 39.71 0.515 ;
        RECT 40.06 0.44 40.22 0.925 ;
        RECT 40.57 0.44 40.73 0.515 ;
        RECT 41.08 0.44 41.24 0.925 ;
        RECT 41.655 0.44 41.865 3.34 ;
        RECT 42.67 0.44 42.83 0.515 ;
        RECT 43.18 0.44 43.34 0.515 ;
        RECT 43.69 0.44 43.85 0.515 ;
        RECT 44.2 0.44 44.36 0.515 ;
        RECT 44.775 0.44 44.985 3.34 ;
        RECT 45.79 0.44 45.95 0.515 ;
        RECT 46.3 0.44 46.46 2.44 ;
        RECT 46.81 0.44 46.97 0.515 ;
        RECT 47.32 0.44 47.48 2.44 ;
        RECT 47.895 0.44 48.105 3.34 ;
        RECT 48.4 0.44 48.56 0.515 ;
        RECT 48.91 0.44 49.07 0.925 ;
        RECT 49.42 0.44 49.58 0.515 ;
        RECT 49.93 0.44 50.09 0.925 ;
        RECT 50.44 0.44 50.6 0.515 ;
        RECT 51.015 0.44 51.225 3.34 ;
        RECT 51.52 0.44 51.68 2.44 ;
        RECT 52.03 0.44 52.19 0.925 ;
        RECT 52.54 0.44 52.7 2.44 ;
        RECT 53.05 0.44 53.21 0.925 ;
        RECT 53.56 0.44 53.72 2.44 ;
        RECT 54.135 0.44 54.345 3.34 ;
        RECT 54.64 0.44 54.8 0.515 ;
        RECT 55.15 0.44 55.31 0.515 ;
        RECT 55.66 0.44 55.82 0.515 ;
        RECT 56.17 0.44 56.33 0.515 ;
        RECT 56.68 0.44 56.84 0.515 ;
        RECT 57.19 0.44 57.35 0.515 ;
        RECT 58.95 0.44 59.11 0.515 ;
        RECT 59.415 0.44 59.625 3.34 ;
        RECT 59.92 0.44 60.08 0.925 ;
        RECT 60.43 0.44 60.59 0.515 ;
        RECT 60.94 0.44 61.1 0.925 ;
        RECT 61.45 0.44 61.61 0.515 ;
        RECT 61.96 0.44 62.12 0.925 ;
        RECT 63.04 0.44 63.2 2.85 ;
        RECT 63.55 0.44 63.71 0.515 ;
        RECT 64.06 0.44 64.22 2.85 ;
        RECT 64.57 0.44 64.73 0.515 ;
        RECT 65.08 0.44 65.24 2.85 ;
        RECT 66.16 0.44 66.32 2.44 ;
        RECT 66.67 0.44 66.83 0.515 ;
        RECT 67.18 0.44 67.34 2.44 ;
        RECT 67.69 0.44 67.85 0.515 ;
        RECT 68.2 0.44 68.36 2.44 ;
        RECT 69.28 0.44 69.44 2.85 ;
        RECT 69.79 0.44 69.95 0.925 ;
        RECT 70.3 0.44 70.46 2.85 ;
        RECT 70.81 0.44 70.97 0.925 ;
        RECT 71.32 0.44 71.48 2.85 ;
        RECT 72.4 0.44 72.56 2.44 ;
        RECT 72.91 0.44 73.07 0.925 ;
        RECT 73.42 0.44 73.58 2.44 ;
        RECT 73.93 0.44 74.09 0.925 ;
        RECT 74.44 0.44 74.6 2.44 ;
        RECT 75.015 0.44 75.225 3.34 ;
        RECT 75.52 0.44 75.68 0.515 ;
        RECT 76.03 0.44 76.19 0.515 ;
        RECT 76.54 0.44 76.7 0.515 ;
        RECT 77.05 0.44 77.21 0.515 ;
        RECT 77.56 0.44 77.72 0.515 ;
        RECT 78.07 0.44 78.23 0.515 ;
        RECT 79.83 0.44 79.99 0.515 ;
        RECT 80.295 0.44 80.505 3.34 ;
        RECT 80.8 0.44 80.96 0.925 ;
        RECT 81.31 0.44 81.47 0.515 ;
        RECT 81.82 0.44 81.98 0.925 ;
        RECT 82.33 0.44 82.49 0.515 ;
        RECT 82.84 0.44 83 0.925 ;
        RECT 1.365 0.515 1.575 0.805 ;
        RECT 2.385 0.515 2.595 0.805 ;
        RECT 3.405 0.515 3.615 0.805 ;
        RECT 5.165 0.515 5.375 0.805 ;
        RECT 6.135 0.515 6.345 0.805 ;
        RECT 6.645 0.515 6.855 0.805 ;
        RECT 7.155 0.515 7.365 0.805 ;
        RECT 7.665 0.515 7.875 0.805 ;
        RECT 8.175 0.515 8.385 0.805 ;
        RECT 16.005 0.515 16.215 0.805 ;
        RECT 17.025 0.515 17.235 0.805 ;
        RECT 19.125 0.515 19.335 0.805 ;
        RECT 20.145 0.515 20.355 0.805 ;
        RECT 22.245 0.515 22.455 0.805 ;
        RECT 23.265 0.515 23.475 0.805 ;
        RECT 25.365 0.515 25.575 0.805 ;
        RECT 26.385 0.515 26.595 0.805 ;
        RECT 27.975 0.515 28.185 0.805 ;
        RECT 28.995 0.515 29.205 0.805 ;
        RECT 30.015 0.515 30.225 0.805 ;
        RECT 33.255 0.515 33.465 0.805 ;
        RECT 34.275 0.515 34.485 0.805 ;
        RECT 35.295 0.515 35.505 0.805 ;
        RECT 36.885 0.515 37.095 0.805 ;
        RECT 37.905 0.515 38.115 0.805 ;
        RECT 39.525 0.515 39.735 0.805 ;
        RECT 40.545 0.515 40.755 0.805 ;
        RECT 42.645 0.515 42.855 0.805 ;
        RECT 43.155 0.515 43.365 0.805 ;
        RECT 43.665 0.515 43.875 0.805 ;
        RECT 44.175 0.515 44.385 0.805 ;
        RECT 45.765 0.515 45.975 0.805 ;
        RECT 46.785 0.515 46.995 0.805 ;
        RECT 48.375 0.515 48.585 0.805 ;
        RECT 49.395 0.515 49.605 0.805 ;
        RECT 50.415 0.515 50.625 0.805 ;
        RECT 54.615 0.515 54.825 0.805 ;
        RECT 55.125 0.515 55.335 0.805 ;
        RECT 55.635 0.515 55.845 0.805 ;
        RECT 56.145 0.515 56.355 0.805 ;
        RECT 56.655 0.515 56.865 0.805 ;
        RECT 57.165 0.515 57.375 0.805 ;
        RECT 58.925 0.515 59.135 0.805 ;
        RECT 60.405 0.515 60.615 0.805 ;
        RECT 61.425 0.515 61.635 0.805 ;
        RECT 63.525 0.515 63.735 0.805 ;
        RECT 64.545 0.515 64.755 0.805 ;
        RECT 66.645 0.515 66.855 0.805 ;
        RECT 67.665 0.515 67.875 0.805 ;
        RECT 75.495 0.515 75.705 0.805 ;
        RECT 76.005 0.515 76.215 0.805 ;
        RECT 76.515 0.515 76.725 0.805 ;
        RECT 77.025 0.515 77.235 0.805 ;
        RECT 77.535 0.515 77.745 0.805 ;
        RECT 78.045 0.515 78.255 0.805 ;
        RECT 79.805 0.515 80.015 0.805 ;
        RECT 81.285 0.515 81.495 0.805 ;
        RECT 82.305 0.515 82.515 0.805 ;
        RECT 1.39 0.805 1.55 1.34 ;
        RECT 2.41 0.805 2.57 1.34 ;
        RECT 3.43 0.805 3.59 1.34 ;
        RECT 5.19 0.805 5.35 1.34 ;
        RECT 6.16 0.805 6.32 1.34 ;
        RECT 6.67 0.805 6.83 1.34 ;
        RECT 7.18 0.805 7.34 1.34 ;
        RECT 7.69 0.805 7.85 1.34 ;
        RECT 8.2 0.805 8.36 1.34 ;
        RECT 16.03 0.805 16.19 1.34 ;
        RECT 17.05 0.805 17.21 1.34 ;
        RECT 19.15 0.805 19.31 1.34 ;
        RECT 20.17 0.805 20.33 1.34 ;
        RECT 22.27 0.805 22.43 1.34 ;
        RECT 23.29 0.805 23.45 1.34 ;
        RECT 25.39 0.805 25.55 1.34 ;
        RECT 26.41 0.805 26.57 1.34 ;
        RECT 28 0.805 28.16 1.34 ;
        RECT 29.02 0.805 29.18 1.34 ;
        RECT 30.04 0.805 30.2 1.34 ;
        RECT 33.28 0.805 33.44 1.34 ;
        RECT 34.3 0.805 34.46 1.34 ;
        RECT 35.32 0.805 35.48 1.34 ;
        RECT 36.91 0.805 37.07 1.34 ;
        RECT 37.93 0.805 38.09 1.34 ;
        RECT 39.55 0.805 39.71 1.34 ;
        RECT 40.57 0.805 40.73 1.34 ;
        RECT 42.67 0.805 42.83 1.34 ;
        RECT 43.18 0.805 43.34 3.34 ;
        RECT 43.69 0.805 43.85 1.34 ;
        RECT 44.2 0.805 44.36 3.34 ;
        RECT 45.79 0.805 45.95 1.34 ;
        RECT 46.81 0.805 46.97 1.34 ;
        RECT 48.4 0.805 48.56 3.34 ;
        RECT 49.42 0.805 49.58 3.34 ;
        RECT 50.44 0.805 50.6 3.34 ;
        RECT 54.64 0.805 54.8 1.34 ;
        RECT 55.15 0.805 55.31 1.34 ;
        RECT 55.66 0.805 55.82 1.34 ;
        RECT 56.17 0.805 56.33 1.34 ;
        RECT 56.68 0.805 56.84 1.34 ;
        RECT 57.19 0.805 57.35 1.34 ;
        RECT 58.95 0.805 59.11 1.34 ;
        RECT 60.43 0.805 60.59 1.34 ;
        RECT 61.45 0.805 61.61 1.34 ;
        RECT 63.55 0.805 63.71 1.34 ;
        RECT 64.57 0.805 64.73 1.34 ;
        RECT 66.67 0.805 66.83 1.34 ;
        RECT 67.69 0.805 67.85 1.34 ;
        RECT 75.52 0.805 75.68 1.34 ;
        RECT 76.03 0.805 76.19 1.34 ;
        RECT 76.54 0.805 76.7 1.34 ;
        RECT 77.05 0.805 77.21 1.34 ;
        RECT 77.56 0.805 77.72 1.34 ;
        RECT 78.07 0.805 78.23 1.34 ;
        RECT 79.83 0.805 79.99 1.34 ;
        RECT 81.31 0.805 81.47 1.34 ;
        RECT 82.33 0.805 82.49 1.34 ;
        RECT 0.855 0.925 1.065 1.215 ;
        RECT 1.875 0.925 2.085 1.215 ;
        RECT 2.895 0.925 3.105 1.215 ;
        RECT 9.765 0.925 9.975 1.215 ;
        RECT 10.785 0.925 10.995 1.215 ;
        RECT 12.885 0.925 13.095 1.215 ;
        RECT 13.905 0.925 14.115 1.215 ;
        RECT 21.735 0.925 21.945 1.215 ;
        RECT 22.755 0.925 22.965 1.215 ;
        RECT 23.775 0.925 23.985 1.215 ;
        RECT 28.485 0.925 28.695 1.215 ;
        RECT 29.505 0.925 29.715 1.215 ;
        RECT 30.525 0.925 30.735 1.215 ;
        RECT 32.285 0.925 32.495 1.215 ;
        RECT 33.765 0.925 33.975 1.215 ;
        RECT 34.785 0.925 34.995 1.215 ;
        RECT 39.015 0.925 39.225 1.215 ;
        RECT 40.035 0.925 40.245 1.215 ;
        RECT 41.055 0.925 41.265 1.215 ;
        RECT 48.885 0.925 49.095 1.215 ;
        RECT 49.905 0.925 50.115 1.215 ;
        RECT 52.005 0.925 52.215 1.215 ;
        RECT 53.025 0.925 53.235 1.215 ;
        RECT 59.895 0.925 60.105 1.215 ;
        RECT 60.915 0.925 61.125 1.215 ;
        RECT 61.935 0.925 62.145 1.215 ;
        RECT 69.765 0.925 69.975 1.215 ;
        RECT 70.785 0.925 70.995 1.215 ;
        RECT 72.885 0.925 73.095 1.215 ;
        RECT 73.905 0.925 74.115 1.215 ;
        RECT 80.775 0.925 80.985 1.215 ;
        RECT 81.795 0.925 82.005 1.215 ;
        RECT 82.815 0.925 83.025 1.215 ;
        RECT 0.88 1.215 1.04 1.34 ;
        RECT 1.9 1.215 2.06 1.34 ;
        RECT 2.92 1.215 3.08 1.34 ;
        RECT 9.79 1.215 9.95 1.34 ;
        RECT 10.81 1.215 10.97 1.34 ;
        RECT 12.91 1.215 13.07 1.34 ;
        RECT 13.93 1.215 14.09 1.34 ;
        RECT 21.76 1.215 21.92 3.34 ;
        RECT 22.78 1.215 22.94 3.34 ;
        RECT 23.8 1.215 23.96 3.34 ;
        RECT 28.51 1.215 28.67 1.34 ;
        RECT 29.53 1.215 29.69 1.34 ;
        RECT 30.55 1.215 30.71 1.34 ;
        RECT 32.31 1.215 32.47 1.34 ;
        RECT 33.79 1.215 33.95 1.34 ;
        RECT 34.81 1.215 34.97 1.34 ;
        RECT 39.04 1.215 39.2 3.34 ;
        RECT 40.06 1.215 40.22 3.34 ;
        RECT 41.08 1.215 41.24 3.34 ;
        RECT 48.91 1.215 49.07 1.34 ;
        RECT 49.93 1.215 50.09 1.34 ;
        RECT 52.03 1.215 52.19 1.34 ;
        RECT 53.05 1.215 53.21 1.34 ;
        RECT 59.92 1.215 60.08 1.34 ;
        RECT 60.94 1.215 61.1 1.34 ;
        RECT 61.96 1.215 62.12 1.34 ;
        RECT 69.79 1.215 69.95 1.34 ;
        RECT 70.81 1.215 70.97 1.34 ;
        RECT 72.91 1.215 73.07 1.34 ;
        RECT 73.93 1.215 74.09 1.34 ;
        RECT 80.8 1.215 80.96 1.34 ;
        RECT 81.82 1.215 81.98 1.34 ;
        RECT 82.84 1.215 83 1.34 ;
        RECT 12.375 2.44 12.585 2.73 ;
        RECT 13.395 2.44 13.605 2.73 ;
        RECT 14.415 2.44 14.625 2.73 ;
        RECT 15.495 2.44 15.705 2.73 ;
        RECT 16.515 2.44 16.725 2.73 ;
        RECT 17.535 2.44 17.745 2.73 ;
        RECT 24.855 2.44 25.065 2.73 ;
        RECT 25.875 2.44 26.085 2.73 ;
        RECT 26.895 2.44 27.105 2.73 ;
        RECT 36.375 2.44 36.585 2.73 ;
        RECT 37.395 2.44 37.605 2.73 ;
        RECT 38.415 2.44 38.625 2.73 ;
        RECT 46.275 2.44 46.485 2.73 ;
        RECT 47.295 2.44 47.505 2.73 ;
        RECT 51.495 2.44 51.705 2.73 ;
        RECT 52.515 2.44 52.725 2.73 ;
        RECT 53.535 2.44 53.745 2.73 ;
        RECT 66.135 2.44 66.345 2.73 ;
        RECT 67.155 2.44 67.365 2.73 ;
        RECT 68.175 2.44 68.385 2.73 ;
        RECT 72.375 2.44 72.585 2.73 ;
        RECT 73.395 2.44 73.605 2.73 ;
        RECT 74.415 2.44 74.625 2.73 ;
        RECT 12.4 2.73 12.56 3.34 ;
        RECT 13.42 2.73 13.58 3.34 ;
        RECT 14.44 2.73 14.6 3.34 ;
        RECT 15.52 2.73 15.68 3.34 ;
        RECT 16.54 2.73 16.7 3.34 ;
        RECT 17.56 2.73 17.72 3.34 ;
        RECT 24.88 2.73 25.04 3.34 ;
        RECT 25.9 2.73 26.06 3.34 ;
        RECT 26.92 2.73 27.08 3.34 ;
        RECT 36.4 2.73 36.56 3.34 ;
        RECT 37.42 2.73 37.58 3.34 ;
        RECT 38.44 2.73 38.6 3.34 ;
        RECT 46.3 2.73 46.46 3.34 ;
        RECT 47.32 2.73 47.48 3.34 ;
        RECT 51.52 2.73 51.68 3.34 ;
        RECT 52.54 2.73 52.7 3.34 ;
        RECT 53.56 2.73 53.72 3.34 ;
        RECT 66.16 2.73 66.32 3.34 ;
        RECT 67.18 2.73 67.34 3.34 ;
        RECT 68.2 2.73 68.36 3.34 ;
        RECT 72.4 2.73 72.56 3.34 ;
        RECT 73.42 2.73 73.58 3.34 ;
        RECT 74.44 2.73 74.6 3.34 ;
        RECT 9.255 2.85 9.465 3.14 ;
        RECT 10.275 2.85 10.485 3.14 ;
        RECT 11.295 2.85 11.505 3.14 ;
        RECT 18.615 2.85 18.825 3.14 ;
        RECT 19.635 2.85 19.845 3.14 ;
        RECT 20.655 2.85 20.865 3.14 ;
        RECT 63.015 2.85 63.225 3.14 ;
        RECT 64.035 2.85 64.245 3.14 ;
        RECT 65.055 2.85 65.265 3.14 ;
        RECT 69.255 2.85 69.465 3.14 ;
        RECT 70.275 2.85 70.485 3.14 ;
        RECT 71.295 2.85 71.505 3.14 ;
        RECT 9.28 3.14 9.44 3.34 ;
        RECT 10.3 3.14 10.46 3.34 ;
        RECT 11.32 3.14 11.48 3.34 ;
        RECT 18.64 3.14 18.8 3.34 ;
        RECT 19.66 3.14 19.82 3.34 ;
        RECT 20.68 3.14 20.84 3.34 ;
        RECT 63.04 3.14 63.2 3.34 ;
        RECT 64.06 3.14 64.22 3.34 ;
        RECT 65.08 3.14 65.24 3.34 ;
        RECT 69.28 3.14 69.44 3.34 ;
        RECT 70.3 3.14 70.46 3.34 ;
        RECT 71.32 3.14 71.48 3.34 ;
      LAYER Metal2 ;
        RECT 0.86 0.105 1.06 1.34 ;
        RECT 1.37 0.105 1.57 1.34 ;
        RECT 1.88 0.105 2.08 1.34 ;
        RECT 2.39 0.105 2.59 1.34 ;
        RECT 2.9 0.105 3.1 1.34 ;
        RECT 3.41 0.105 3.61 1.34 ;
        RECT 5.17 0.105 5.37 1.34 ;
        RECT 6.14 0.105 6.34 1.34 ;
        RECT 6.65 0.105 6.85 1.34 ;
        RECT 7.16 0.105 7.36 1.34 ;
        RECT 7.67 0.105 7.87 1.34 ;
        RECT 8.18 0.105 8.38 1.34 ;
        RECT 8.78 0.105 8.98 1.34 ;
        RECT 9.77 0.105 9.97 1.34 ;
        RECT 10.79 0.105 10.99 1.34 ;
        RECT 12.89 0.105 13.09 1.34 ;
        RECT 13.91 0.105 14.11 1.34 ;
        RECT 16.01 0.105 16.21 1.34 ;
        RECT 17.03 0.105 17.23 1.34 ;
        RECT 19.13 0.105 19.33 1.34 ;
        RECT 20.15 0.105 20.35 1.34 ;
        RECT 21.74 0.105 21.94 1.34 ;
        RECT 22.25 0.105 22.45 1.34 ;
        RECT 22.76 0.105 22.96 1.34 ;
        RECT 23.27 0.105 23.47 1.34 ;
        RECT 23.78 0.105 23.98 1.34 ;
        RECT 25.37 0.105 25.57 1.34 ;
        RECT 26.39 0.105 26.59 1.34 ;
        RECT 27.98 0.105 28.18 1.34 ;
        RECT 28.49 0.105 28.69 1.34 ;
        RECT 29 0.105 29.2 1.34 ;
        RECT 29.51 0.105 29.71 1.34 ;
        RECT 30.02 0.105 30.22 1.34 ;
        RECT 30.53 0.105 30.73 1.34 ;
        RECT 32.29 0.105 32.49 1.34 ;
        RECT 33.26 0.105 33.46 1.34 ;
        RECT 33.77 0.105 33.97 1.34 ;
        RECT 34.28 0.105 34.48 1.34 ;
        RECT 34.79 0.105 34.99 1.34 ;
        RECT 35.3 0.105 35.5 1.34 ;
        RECT 35.9 0.105 36.1 1.34 ;
        RECT 36.89 0.105 37.09 1.34 ;
        RECT 37.91 0.105 38.11 1.34 ;
        RECT 39.02 0.105 39.22 1.34 ;
        RECT 39.53 0.105 39.73 1.34 ;
        RECT 40.04 0.105 40.24 1.34 ;
        RECT 40.55 0.105 40.75 1.34 ;
        RECT 41.06 0.105 41.26 1.34 ;
        RECT 42.65 0.105 42.85 1.34 ;
        RECT 43.16 0.105 43.36 1.34 ;
        RECT 43.67 0.105 43.87 1.34 ;
        RECT 44.18 0.105 44.38 1.34 ;
        RECT 44.78 0.105 44.98 1.34 ;
        RECT 45.77 0.105 45.97 1.34 ;
        RECT 46.79 0.105 46.99 1.34 ;
        RECT 48.38 0.105 48.58 1.34 ;
        RECT 48.89 0.105 49.09 1.34 ;
        RECT 49.4 0.105 49.6 1.34 ;
        RECT 49.91 0.105 50.11 1.34 ;
        RECT 50.42 0.105 50.62 1.34 ;
        RECT 51.02 0.105 51.22 1.34 ;
        RECT 52.01 0.105 52.21 1.34 ;
        RECT 53.03 0.105 53.23 1.34 ;
        RECT 54.62 0.105 54.82 1.34 ;
        RECT 55.13 0.105 55.33 1.34 ;
        RECT 55.64 0.105 55.84 1.34 ;
        RECT 56.15 0.105 56.35 1.34 ;
        RECT 56.66 0.105 56.86 1.34 ;
        RECT 57.17 0.105 57.37 1.34 ;
        RECT 58.93 0.105 59.13 1.34 ;
        RECT 59.9 0.105 60.1 1.34 ;
        RECT 60.41 0.105 60.61 1.34 ;
        RECT 60.92 0.105 61.12 1.34 ;
        RECT 61.43 0.105 61.63 1.34 ;
        RECT 61.94 0.105 62.14 1.34 ;
        RECT 63.53 0.105 63.73 1.34 ;
        RECT 64.55 0.105 64.75 1.34 ;
        RECT 66.65 0.105 66.85 1.34 ;
        RECT 67.67 0.105 67.87 1.34 ;
        RECT 69.77 0.105 69.97 1.34 ;
        RECT 70.79 0.105 70.99 1.34 ;
        RECT 72.89 0.105 73.09 1.34 ;
        RECT 73.91 0.105 74.11 1.34 ;
        RECT 75.5 0.105 75.7 1.34 ;
        RECT 76.01 0.105 76.21 1.34 ;
        RECT 76.52 0.105 76.72 1.34 ;
        RECT 77.03 0.105 77.23 1.34 ;
        RECT 77.54 0.105 77.74 1.34 ;
        RECT 78.05 0.105 78.25 1.34 ;
        RECT 79.81 0.105 80.01 1.34 ;
        RECT 80.3 0.105 80.5 1.34 ;
        RECT 80.78 0.105 80.98 1.34 ;
        RECT 81.29 0.105 81.49 1.34 ;
        RECT 81.8 0.105 82 1.34 ;
        RECT 82.31 0.105 82.51 1.34 ;
        RECT 82.82 0.105 83.02 1.34 ;
        RECT 9.26 2.44 9.46 3.675 ;
        RECT 10.28 2.44 10.48 3.675 ;
        RECT 11.3 2.44 11.5 3.675 ;
        RECT 11.9 2.44 12.1 3.675 ;
        RECT 12.38 2.44 12.58 3.675 ;
        RECT 13.4 2.44 13.6 3.675 ;
        RECT 14.42 2.44 14.62 3.675 ;
        RECT 15.5 2.44 15.7 3.675 ;
        RECT 16.52 2.44 16.72 3.675 ;
        RECT 17.54 2.44 17.74 3.675 ;
        RECT 18.62 2.44 18.82 3.675 ;
        RECT 19.64 2.44 19.84 3.675 ;
        RECT 20.66 2.44 20.86 3.675 ;
        RECT 21.26 2.44 21.46 3.675 ;
        RECT 24.38 2.44 24.58 3.675 ;
        RECT 24.86 2.44 25.06 3.675 ;
        RECT 25.88 2.44 26.08 3.675 ;
        RECT 26.9 2.44 27.1 3.675 ;
        RECT 27.5 2.44 27.7 3.675 ;
        RECT 32.78 2.44 32.98 3.675 ;
        RECT 36.38 2.44 36.58 3.675 ;
        RECT 37.4 2.44 37.6 3.675 ;
        RECT 38.42 2.44 38.62 3.675 ;
        RECT 41.66 2.44 41.86 3.675 ;
        RECT 46.28 2.44 46.48 3.675 ;
        RECT 47.3 2.44 47.5 3.675 ;
        RECT 47.9 2.44 48.1 3.675 ;
        RECT 51.5 2.44 51.7 3.675 ;
        RECT 52.52 2.44 52.72 3.675 ;
        RECT 53.54 2.44 53.74 3.675 ;
        RECT 54.14 2.44 54.34 3.675 ;
        RECT 59.42 2.44 59.62 3.675 ;
        RECT 63.02 2.44 63.22 3.675 ;
        RECT 64.04 2.44 64.24 3.675 ;
        RECT 65.06 2.44 65.26 3.675 ;
        RECT 66.14 2.44 66.34 3.675 ;
        RECT 67.16 2.44 67.36 3.675 ;
        RECT 68.18 2.44 68.38 3.675 ;
        RECT 69.26 2.44 69.46 3.675 ;
        RECT 70.28 2.44 70.48 3.675 ;
        RECT 71.3 2.44 71.5 3.675 ;
        RECT 72.38 2.44 72.58 3.675 ;
        RECT 73.4 2.44 73.6 3.675 ;
        RECT 74.42 2.44 74.62 3.675 ;
        RECT 75.02 2.44 75.22 3.675 ;
      LAYER Metal3 ;
        RECT 0.12 0.15 0.84 0.35 ;
        RECT 6.095 0.15 20.395 0.35 ;
        RECT 22.205 0.15 30.265 0.35 ;
        RECT 33.215 0.15 40.795 0.35 ;
        RECT 42.605 0.15 56.905 0.35 ;
        RECT 63.485 0.15 77.785 0.35 ;
        RECT 80.04 0.15 80.76 0.35 ;
        RECT 0.815 0.56 14.155 0.76 ;
        RECT 21.48 0.56 22.2 0.76 ;
        RECT 22.5 0.56 23.22 0.76 ;
        RECT 23.52 0.56 24.24 0.76 ;
        RECT 28.445 0.56 35.035 0.76 ;
        RECT 35.64 0.56 36.36 0.76 ;
        RECT 38.76 0.56 39.48 0.76 ;
        RECT 39.78 0.56 40.5 0.76 ;
        RECT 40.8 0.56 41.52 0.76 ;
        RECT 44.52 0.56 45.24 0.76 ;
        RECT 48.845 0.56 62.185 0.76 ;
        RECT 69.725 0.56 83.065 0.76 ;
        RECT 1.325 0.97 7.915 1.17 ;
        RECT 8.735 0.97 51.265 1.17 ;
        RECT 55.085 0.97 61.675 1.17 ;
        RECT 75.965 0.97 82.555 1.17 ;
        RECT 5.615 1.79 75.265 1.99 ;
        RECT 5.66 1.99 5.86 2.485 ;
        RECT 75.02 1.99 75.22 2.485 ;
        RECT 5.615 2.485 5.905 2.685 ;
        RECT 9.215 2.485 24.625 2.685 ;
        RECT 27.455 2.485 71.545 2.685 ;
        RECT 74.975 2.485 75.265 2.685 ;
        RECT 12.335 2.895 21.505 3.095 ;
        RECT 32.735 2.895 74.665 3.095 ;
        RECT 11.64 3.305 12.36 3.505 ;
        RECT 24.815 3.305 41.905 3.505 ;
        RECT 45 3.305 45.72 3.505 ;
        RECT 46.02 3.305 46.74 3.505 ;
        RECT 47.04 3.305 48.36 3.505 ;
        RECT 51.24 3.305 51.96 3.505 ;
        RECT 52.26 3.305 52.98 3.505 ;
        RECT 53.28 3.305 54 3.505 ;
      LAYER Metal4 ;
        RECT 0.335 0.15 80.545 0.35 ;
        RECT 21.695 0.56 45.025 0.76 ;
        RECT 11.855 3.305 53.785 3.505 ;
      LAYER Via1 ;
        RECT 0.385 0.565 0.575 0.755 ;
        RECT 1.375 0.565 1.565 0.755 ;
        RECT 2.395 0.565 2.585 0.755 ;
        RECT 3.415 0.565 3.605 0.755 ;
        RECT 5.175 0.565 5.365 0.755 ;
        RECT 6.145 0.565 6.335 0.755 ;
        RECT 6.655 0.565 6.845 0.755 ;
        RECT 7.165 0.565 7.355 0.755 ;
        RECT 7.675 0.565 7.865 0.755 ;
        RECT 8.185 0.565 8.375 0.755 ;
        RECT 8.785 0.565 8.975 0.755 ;
        RECT 16.015 0.565 16.205 0.755 ;
        RECT 17.035 0.565 17.225 0.755 ;
        RECT 19.135 0.565 19.325 0.755 ;
        RECT 20.155 0.565 20.345 0.755 ;
        RECT 22.255 0.565 22.445 0.755 ;
        RECT 23.275 0.565 23.465 0.755 ;
        RECT 25.375 0.565 25.565 0.755 ;
        RECT 26.395 0.565 26.585 0.755 ;
        RECT 27.985 0.565 28.175 0.755 ;
        RECT 29.005 0.565 29.195 0.755 ;
        RECT 30.025 0.565 30.215 0.755 ;
        RECT 33.265 0.565 33.455 0.755 ;
        RECT 34.285 0.565 34.475 0.755 ;
        RECT 35.305 0.565 35.495 0.755 ;
        RECT 36.895 0.565 37.085 0.755 ;
        RECT 37.915 0.565 38.105 0.755 ;
        RECT 39.535 0.565 39.725 0.755 ;
        RECT 40.555 0.565 40.745 0.755 ;
        RECT 42.145 0.565 42.335 0.755 ;
        RECT 42.655 0.565 42.845 0.755 ;
        RECT 43.165 0.565 43.355 0.755 ;
        RECT 43.675 0.565 43.865 0.755 ;
        RECT 44.185 0.565 44.375 0.755 ;
        RECT 45.775 0.565 45.965 0.755 ;
        RECT 46.795 0.565 46.985 0.755 ;
        RECT 48.385 0.565 48.575 0.755 ;
        RECT 49.405 0.565 49.595 0.755 ;
        RECT 50.425 0.565 50.615 0.755 ;
        RECT 51.025 0.565 51.215 0.755 ;
        RECT 54.625 0.565 54.815 0.755 ;
        RECT 55.135 0.565 55.325 0.755 ;
        RECT 55.645 0.565 55.835 0.755 ;
        RECT 56.155 0.565 56.345 0.755 ;
        RECT 56.665 0.565 56.855 0.755 ;
        RECT 57.175 0.565 57.365 0.755 ;
        RECT 58.935 0.565 59.125 0.755 ;
        RECT 60.415 0.565 60.605 0.755 ;
        RECT 61.435 0.565 61.625 0.755 ;
        RECT 63.535 0.565 63.725 0.755 ;
        RECT 64.555 0.565 64.745 0.755 ;
        RECT 66.655 0.565 66.845 0.755 ;
        RECT 67.675 0.565 67.865 0.755 ;
        RECT 75.505 0.565 75.695 0.755 ;
        RECT 76.015 0.565 76.205 0.755 ;
        RECT 76.525 0.565 76.715 0.755 ;
        RECT 77.035 0.565 77.225 0.755 ;
        RECT 77.545 0.565 77.735 0.755 ;
        RECT 78.055 0.565 78.245 0.755 ;
        RECT 79.815 0.565 80.005 0.755 ;
        RECT 80.305 0.565 80.495 0.755 ;
        RECT 81.295 0.565 81.485 0.755 ;
        RECT 82.315 0.565 82.505 0.755 ;
        RECT 0.865 0.975 1.055 1.165 ;
        RECT 1.885 0.975 2.075 1.165 ;
        RECT 2.905 0.975 3.095 1.165 ;
        RECT 9.775 0.975 9.965 1.165 ;
        RECT 10.795 0.975 10.985 1.165 ;
        RECT 12.895 0.975 13.085 1.165 ;
        RECT 13.915 0.975 14.105 1.165 ;
        RECT 21.745 0.975 21.935 1.165 ;
        RECT 22.765 0.975 22.955 1.165 ;
        RECT 23.785 0.975 23.975 1.165 ;
        RECT 28.495 0.975 28.685 1.165 ;
        RECT 29.515 0.975 29.705 1.165 ;
        RECT 30.535 0.975 30.725 1.165 ;
        RECT 32.295 0.975 32.485 1.165 ;
        RECT 33.775 0.975 33.965 1.165 ;
        RECT 34.795 0.975 34.985 1.165 ;
        RECT 35.905 0.975 36.095 1.165 ;
        RECT 39.025 0.975 39.215 1.165 ;
        RECT 40.045 0.975 40.235 1.165 ;
        RECT 41.065 0.975 41.255 1.165 ;
        RECT 44.785 0.975 44.975 1.165 ;
        RECT 48.895 0.975 49.085 1.165 ;
        RECT 49.915 0.975 50.105 1.165 ;
        RECT 52.015 0.975 52.205 1.165 ;
        RECT 53.035 0.975 53.225 1.165 ;
        RECT 59.905 0.975 60.095 1.165 ;
        RECT 60.925 0.975 61.115 1.165 ;
        RECT 61.945 0.975 62.135 1.165 ;
        RECT 69.775 0.975 69.965 1.165 ;
        RECT 70.795 0.975 70.985 1.165 ;
        RECT 72.895 0.975 73.085 1.165 ;
        RECT 73.915 0.975 74.105 1.165 ;
        RECT 80.785 0.975 80.975 1.165 ;
        RECT 81.805 0.975 81.995 1.165 ;
        RECT 82.825 0.975 83.015 1.165 ;
        RECT 4.295 1.555 4.485 1.745 ;
        RECT 31.415 1.555 31.605 1.745 ;
        RECT 58.055 1.555 58.245 1.745 ;
        RECT 78.935 1.555 79.125 1.745 ;
        RECT 9.775 2.035 9.965 2.225 ;
        RECT 12.895 2.035 13.085 2.225 ;
        RECT 22.255 2.035 22.445 2.225 ;
        RECT 25.375 2.035 25.565 2.225 ;
        RECT 42.655 2.035 42.845 2.225 ;
        RECT 45.775 2.035 45.965 2.225 ;
        RECT 63.535 2.035 63.725 2.225 ;
        RECT 66.655 2.035 66.845 2.225 ;
        RECT 11.905 2.49 12.095 2.68 ;
        RECT 12.385 2.49 12.575 2.68 ;
        RECT 13.405 2.49 13.595 2.68 ;
        RECT 14.425 2.49 14.615 2.68 ;
        RECT 15.505 2.49 15.695 2.68 ;
        RECT 16.525 2.49 16.715 2.68 ;
        RECT 17.545 2.49 17.735 2.68 ;
        RECT 21.265 2.49 21.455 2.68 ;
        RECT 24.865 2.49 25.055 2.68 ;
        RECT 25.885 2.49 26.075 2.68 ;
        RECT 26.905 2.49 27.095 2.68 ;
        RECT 32.785 2.49 32.975 2.68 ;
        RECT 36.385 2.49 36.575 2.68 ;
        RECT 37.405 2.49 37.595 2.68 ;
        RECT 38.425 2.49 38.615 2.68 ;
        RECT 41.665 2.49 41.855 2.68 ;
        RECT 45.265 2.49 45.455 2.68 ;
        RECT 46.285 2.49 46.475 2.68 ;
        RECT 47.305 2.49 47.495 2.68 ;
        RECT 47.905 2.49 48.095 2.68 ;
        RECT 51.505 2.49 51.695 2.68 ;
        RECT 52.525 2.49 52.715 2.68 ;
        RECT 53.545 2.49 53.735 2.68 ;
        RECT 54.145 2.49 54.335 2.68 ;
        RECT 66.145 2.49 66.335 2.68 ;
        RECT 67.165 2.49 67.355 2.68 ;
        RECT 68.185 2.49 68.375 2.68 ;
        RECT 72.385 2.49 72.575 2.68 ;
        RECT 73.405 2.49 73.595 2.68 ;
        RECT 74.425 2.49 74.615 2.68 ;
        RECT 5.665 2.9 5.855 3.09 ;
        RECT 9.265 2.9 9.455 3.09 ;
        RECT 10.285 2.9 10.475 3.09 ;
        RECT 11.305 2.9 11.495 3.09 ;
        RECT 18.625 2.9 18.815 3.09 ;
        RECT 19.645 2.9 19.835 3.09 ;
        RECT 20.665 2.9 20.855 3.09 ;
        RECT 24.385 2.9 24.575 3.09 ;
        RECT 27.505 2.9 27.695 3.09 ;
        RECT 59.425 2.9 59.615 3.09 ;
        RECT 63.025 2.9 63.215 3.09 ;
        RECT 64.045 2.9 64.235 3.09 ;
        RECT 65.065 2.9 65.255 3.09 ;
        RECT 69.265 2.9 69.455 3.09 ;
        RECT 70.285 2.9 70.475 3.09 ;
        RECT 71.305 2.9 71.495 3.09 ;
        RECT 75.025 2.9 75.215 3.09 ;
      LAYER Via2 ;
        RECT 0.385 0.155 0.575 0.345 ;
        RECT 6.145 0.155 6.335 0.345 ;
        RECT 7.165 0.155 7.355 0.345 ;
        RECT 8.185 0.155 8.375 0.345 ;
        RECT 16.015 0.155 16.205 0.345 ;
        RECT 17.035 0.155 17.225 0.345 ;
        RECT 19.135 0.155 19.325 0.345 ;
        RECT 20.155 0.155 20.345 0.345 ;
        RECT 22.255 0.155 22.445 0.345 ;
        RECT 23.275 0.155 23.465 0.345 ;
        RECT 25.375 0.155 25.565 0.345 ;
        RECT 26.395 0.155 26.585 0.345 ;
        RECT 27.985 0.155 28.175 0.345 ;
        RECT 29.005 0.155 29.195 0.345 ;
        RECT 30.025 0.155 30.215 0.345 ;
        RECT 33.265 0.155 33.455 0.345 ;
        RECT 34.285 0.155 34.475 0.345 ;
        RECT 35.305 0.155 35.495 0.345 ;
        RECT 36.895 0.155 37.085 0.345 ;
        RECT 37.915 0.155 38.105 0.345 ;
        RECT 39.535 0.155 39.725 0.345 ;
        RECT 40.555 0.155 40.745 0.345 ;
        RECT 42.655 0.155 42.845 0.345 ;
        RECT 43.675 0.155 43.865 0.345 ;
        RECT 45.775 0.155 45.965 0.345 ;
        RECT 46.795 0.155 46.985 0.345 ;
        RECT 54.625 0.155 54.815 0.345 ;
        RECT 55.645 0.155 55.835 0.345 ;
        RECT 56.665 0.155 56.855 0.345 ;
        RECT 63.535 0.155 63.725 0.345 ;
        RECT 64.555 0.155 64.745 0.345 ;
        RECT 66.655 0.155 66.845 0.345 ;
        RECT 67.675 0.155 67.865 0.345 ;
        RECT 75.505 0.155 75.695 0.345 ;
        RECT 76.525 0.155 76.715 0.345 ;
        RECT 77.545 0.155 77.735 0.345 ;
        RECT 80.305 0.155 80.495 0.345 ;
        RECT 0.865 0.565 1.055 0.755 ;
        RECT 1.885 0.565 2.075 0.755 ;
        RECT 2.905 0.565 3.095 0.755 ;
        RECT 9.775 0.565 9.965 0.755 ;
        RECT 10.795 0.565 10.985 0.755 ;
        RECT 12.895 0.565 13.085 0.755 ;
        RECT 13.915 0.565 14.105 0.755 ;
        RECT 21.745 0.565 21.935 0.755 ;
        RECT 22.765 0.565 22.955 0.755 ;
        RECT 23.785 0.565 23.975 0.755 ;
        RECT 28.495 0.565 28.685 0.755 ;
        RECT 29.515 0.565 29.705 0.755 ;
        RECT 30.535 0.565 30.725 0.755 ;
        RECT 32.295 0.565 32.485 0.755 ;
        RECT 33.775 0.565 33.965 0.755 ;
        RECT 34.795 0.565 34.985 0.755 ;
        RECT 35.905 0.565 36.095 0.755 ;
        RECT 39.025 0.565 39.215 0.755 ;
        RECT 40.045 0.565 40.235 0.755 ;
        RECT 41.065 0.565 41.255 0.755 ;
        RECT 44.785 0.565 44.975 0.755 ;
        RECT 48.895 0.565 49.085 0.755 ;
        RECT 49.915 0.565 50.105 0.755 ;
        RECT 52.015 0.565 52.205 0.755 ;
        RECT 53.035 0.565 53.225 0.755 ;
        RECT 59.905 0.565 60.095 0.755 ;
        RECT 60.925 0.565 61.115 0.755 ;
        RECT 61.945 0.565 62.135 0.755 ;
        RECT 69.775 0.565 69.965 0.755 ;
        RECT 70.795 0.565 70.985 0.755 ;
        RECT 72.895 0.565 73.085 0.755 ;
        RECT 73.915 0.565 74.105 0.755 ;
        RECT 80.785 0.565 80.975 0.755 ;
        RECT 81.805 0.565 81.995 0.755 ;
        RECT 82.825 0.565 83.015 0.755 ;
        RECT 1.375 0.975 1.565 1.165 ;
        RECT 2.395 0.975 2.585 1.165 ;
        RECT 3.415 0.975 3.605 1.165 ;
        RECT 5.175 0.975 5.365 1.165 ;
        RECT 6.655 0.975 6.845 1.165 ;
        RECT 7.675 0.975 7.865 1.165 ;
        RECT 8.785 0.975 8.975 1.165 ;
        RECT 42.145 0.975 42.335 1.165 ;
        RECT 43.165 0.975 43.355 1.165 ;
        RECT 44.185 0.975 44.375 1.165 ;
        RECT 48.385 0.975 48.575 1.165 ;
        RECT 49.405 0.975 49.595 1.165 ;
        RECT 50.425 0.975 50.615 1.165 ;
        RECT 51.025 0.975 51.215 1.165 ;
        RECT 55.135 0.975 55.325 1.165 ;
        RECT 56.155 0.975 56.345 1.165 ;
        RECT 57.175 0.975 57.365 1.165 ;
        RECT 58.935 0.975 59.125 1.165 ;
        RECT 60.415 0.975 60.605 1.165 ;
        RECT 61.435 0.975 61.625 1.165 ;
        RECT 76.015 0.975 76.205 1.165 ;
        RECT 77.035 0.975 77.225 1.165 ;
        RECT 78.055 0.975 78.245 1.165 ;
        RECT 79.815 0.975 80.005 1.165 ;
        RECT 81.295 0.975 81.485 1.165 ;
        RECT 82.315 0.975 82.505 1.165 ;
        RECT 5.665 2.49 5.855 2.68 ;
        RECT 9.265 2.49 9.455 2.68 ;
        RECT 10.285 2.49 10.475 2.68 ;
        RECT 11.305 2.49 11.495 2.68 ;
        RECT 18.625 2.49 18.815 2.68 ;
        RECT 19.645 2.49 19.835 2.68 ;
        RECT 20.665 2.49 20.855 2.68 ;
        RECT 24.385 2.49 24.575 2.68 ;
        RECT 27.505 2.49 27.695 2.68 ;
        RECT 59.425 2.49 59.615 2.68 ;
        RECT 63.025 2.49 63.215 2.68 ;
        RECT 64.045 2.49 64.235 2.68 ;
        RECT 65.065 2.49 65.255 2.68 ;
        RECT 69.265 2.49 69.455 2.68 ;
        RECT 70.285 2.49 70.475 2.68 ;
        RECT 71.305 2.49 71.495 2.68 ;
        RECT 75.025 2.49 75.215 2.68 ;
        RECT 12.385 2.9 12.575 3.09 ;
        RECT 13.405 2.9 13.595 3.09 ;
        RECT 14.425 2.9 14.615 3.09 ;
        RECT 15.505 2.9 15.695 3.09 ;
        RECT 16.525 2.9 16.715 3.09 ;
        RECT 17.545 2.9 17.735 3.09 ;
        RECT 21.265 2.9 21.455 3.09 ;
        RECT 32.785 2.9 32.975 3.09 ;
        RECT 54.145 2.9 54.335 3.09 ;
        RECT 66.145 2.9 66.335 3.09 ;
        RECT 67.165 2.9 67.355 3.09 ;
        RECT 68.185 2.9 68.375 3.09 ;
        RECT 72.385 2.9 72.575 3.09 ;
        RECT 73.405 2.9 73.595 3.09 ;
        RECT 74.425 2.9 74.615 3.09 ;
        RECT 11.905 3.31 12.095 3.5 ;
        RECT 24.865 3.31 25.055 3.5 ;
        RECT 25.885 3.31 26.075 3.5 ;
        RECT 26.905 3.31 27.095 3.5 ;
        RECT 36.385 3.31 36.575 3.5 ;
        RECT 37.405 3.31 37.595 3.5 ;
        RECT 38.425 3.31 38.615 3.5 ;
        RECT 41.665 3.31 41.855 3.5 ;
        RECT 45.265 3.31 45.455 3.5 ;
        RECT 46.285 3.31 46.475 3.5 ;
        RECT 47.305 3.31 47.495 3.5 ;
        RECT 47.905 3.31 48.095 3.5 ;
        RECT 51.505 3.31 51.695 3.5 ;
        RECT 52.525 3.31 52.715 3.5 ;
        RECT 53.545 3.31 53.735 3.5 ;
      LAYER Via3 ;
        RECT 0.385 0.155 0.575 0.345 ;
        RECT 80.305 0.155 80.495 0.345 ;
        RECT 21.745 0.565 21.935 0.755 ;
        RECT 22.765 0.565 22.955 0.755 ;
        RECT 23.785 0.565 23.975 0.755 ;
        RECT 35.905 0.565 36.095 0.755 ;
        RECT 39.025 0.565 39.215 0.755 ;
        RECT 40.045 0.565 40.235 0.755 ;
        RECT 41.065 0.565 41.255 0.755 ;
        RECT 44.785 0.565 44.975 0.755 ;
        RECT 11.905 3.31 12.095 3.5 ;
        RECT 45.265 3.31 45.455 3.5 ;
        RECT 46.285 3.31 46.475 3.5 ;
        RECT 47.305 3.31 47.495 3.5 ;
        RECT 47.905 3.31 48.095 3.5 ;
        RECT 51.505 3.31 51.695 3.5 ;
        RECT 52.525 3.31 52.715 3.5 ;
        RECT 53.545 3.31 53.735 3.5 ;
  END
END mcml_cbit_x1

END LIBRARY
