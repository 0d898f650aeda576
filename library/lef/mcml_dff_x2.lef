VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_dff_x2
  CLASS BLOCK ;
  FOREIGN mcml_dff_x2 0 0 ;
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
        RECT 26.51 0.22 26.67 1.34 ;
        RECT 28.27 0.22 28.43 1.34 ;
        RECT 40.19 0.22 40.35 1.34 ;
        RECT 41.95 0.22 42.11 1.34 ;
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
        RECT 49.39 2.44 49.55 3.56 ;
        RECT 50.41 2.44 50.57 3.56 ;
        RECT 54.43 2.44 54.59 3.56 ;
        RECT 55.45 2.44 55.61 3.56 ;
        RECT 0 3.56 68.64 4 ;
    END
  END VDD
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.455 0.44 10.665 3.34 ;
    END
  END D
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 15.495 0.44 15.705 3.34 ;
    END
  END DN
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 20.535 0.44 20.745 3.34 ;
      LAYER Metal2 ;
        RECT 20.54 2.44 20.74 3.675 ;
    END
  END CK
  PIN CKN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 34.215 0.44 34.425 3.34 ;
    END
  END CKN
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 48.88 0.44 49.04 2.44 ;
        RECT 48.855 2.44 49.065 2.73 ;
        RECT 48.88 2.73 49.04 3.34 ;
      LAYER Metal2 ;
        RECT 48.86 2.44 49.06 3.675 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 53.92 0.44 54.08 0.515 ;
        RECT 53.895 0.515 54.105 0.805 ;
        RECT 53.92 0.805 54.08 3.34 ;
      LAYER Metal2 ;
        RECT 53.9 0.105 54.1 1.34 ;
    END
  END QN
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 26.415 1.52 26.765 1.78 ;
        RECT 28.175 1.52 28.525 1.78 ;
        RECT 40.095 1.52 40.445 1.78 ;
        RECT 41.855 1.52 42.205 1.78 ;
      LAYER Metal2 ;
        RECT 0 1.55 68.64 1.75 ;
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
        RECT 49.295 2 49.645 2.26 ;
        RECT 50.315 2 50.665 2.26 ;
        RECT 54.335 2 54.685 2.26 ;
        RECT 55.355 2 55.705 2.26 ;
      LAYER Metal2 ;
        RECT 0 2.03 68.64 2.23 ;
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
        RECT 3.43 0.44 3.59 0.515 ;
        RECT 3.94 0.44 4.1 2.44 ;
        RECT 4.45 0.44 4.61 0.515 ;
        RECT 4.96 0.44 5.12 2.44 ;
        RECT 5.415 0.44 5.625 3.34 ;
        RECT 5.92 0.44 6.08 2.85 ;
        RECT 6.43 0.44 6.59 0.515 ;
        RECT 6.94 0.44 7.1 2.85 ;
        RECT 7.45 0.44 7.61 0.515 ;
        RECT 7.96 0.44 8.12 2.85 ;
        RECT 8.47 0.44 8.63 0.515 ;
        RECT 8.98 0.44 9.14 2.85 ;
        RECT 9.49 0.44 9.65 0.515 ;
        RECT 10 0.44 10.16 2.85 ;
        RECT 10.96 0.44 11.12 2.44 ;
        RECT 11.47 0.44 11.63 0.925 ;
        RECT 11.98 0.44 12.14 2.44 ;
        RECT 12.49 0.44 12.65 0.925 ;
        RECT 13 0.44 13.16 2.44 ;
        RECT 13.51 0.44 13.67 0.925 ;
        RECT 14.02 0.44 14.18 2.44 ;
        RECT 14.53 0.44 14.69 0.925 ;
        RECT 15.04 0.44 15.2 2.44 ;
        RECT 16 0.44 16.16 2.85 ;
        RECT 16.51 0.44 16.67 0.925 ;
        RECT 17.02 0.44 17.18 2.85 ;
        RECT 17.53 0.44 17.69 0.925 ;
        RECT 18.04 0.44 18.2 2.85 ;
        RECT 18.55 0.44 18.71 0.925 ;
        RECT 19.06 0.44 19.22 2.85 ;
        RECT 19.57 0.44 19.73 0.925 ;
        RECT 20.08 0.44 20.24 2.85 ;
        RECT 21.04 0.44 21.2 0.515 ;
        RECT 21.55 0.44 21.71 0.515 ;
        RECT 22.06 0.44 22.22 0.515 ;
        RECT 22.57 0.44 22.73 0.515 ;
        RECT 23.08 0.44 23.24 0.515 ;
        RECT 23.59 0.44 23.75 0.515 ;
        RECT 24.1 0.44 24.26 0.515 ;
        RECT 24.61 0.44 24.77 0.515 ;
        RECT 25.12 0.44 25.28 0.515 ;
        RECT 25.63 0.44 25.79 0.515 ;
        RECT 27.39 0.44 27.55 0.515 ;
        RECT 29.15 0.44 29.31 0.515 ;
        RECT 29.68 0.44 29.84 0.925 ;
        RECT 30.19 0.44 30.35 0.515 ;
        RECT 30.7 0.44 30.86 0.925 ;
        RECT 31.21 0.44 31.37 0.515 ;
        RECT 31.72 0.44 31.88 0.925 ;
        RECT 32.23 0.44 32.39 0.515 ;
        RECT 32.74 0.44 32.9 0.925 ;
        RECT 33.25 0.44 33.41 0.515 ;
        RECT 33.76 0.44 33.92 0.925 ;
        RECT 34.72 0.44 34.88 0.925 ;
        RECT 35.23 0.44 35.39 0.515 ;
        RECT 35.74 0.44 35.9 0.925 ;
        RECT 36.25 0.44 36.41 0.515 ;
        RECT 36.76 0.44 36.92 0.925 ;
        RECT 37.27 0.44 37.43 0.515 ;
        RECT 37.78 0.44 37.94 0.925 ;
        RECT 38.29 0.44 38.45 0.515 ;
        RECT 38.8 0.44 38.96 0.925 ;
        RECT 39.31 0.44 39.47 0.515 ;
        RECT 41.07 0.44 41.23 0.515 ;
        RECT 42.83 0.44 42.99 0.515 ;
        RECT 43.335 0.44 43.545 3.34 ;
        RECT 43.84 0.44 44 0.515 ;
        RECT 44.35 0.44 44.51 0.515 ;
        RECT 44.86 0.44 45.02 0.515 ;
        RECT 45.37 0.44 45.53 0.515 ;
        RECT 45.88 0.44 46.04 0.515 ;
        RECT 46.39 0.44 46.55 0.515 ;
        RECT 46.9 0.44 47.06 0.515 ;
        RECT 47.41 0.44 47.57 0.515 ;
        RECT 47.92 0.44 48.08 0.515 ;
        RECT 48.375 0.44 48.585 3.34 ;
        RECT 49.39 0.44 49.55 0.925 ;
        RECT 49.9 0.44 50.06 2.44 ;
        RECT 50.41 0.44 50.57 0.925 ;
        RECT 50.92 0.44 51.08 2.44 ;
        RECT 51.43 0.44 51.59 0.925 ;
        RECT 51.94 0.44 52.1 2.44 ;
        RECT 52.45 0.44 52.61 0.925 ;
        RECT 52.96 0.44 53.12 2.44 ;
        RECT 53.415 0.44 53.625 3.34 ;
        RECT 54.43 0.44 54.59 0.925 ;
        RECT 54.94 0.44 55.1 0.515 ;
        RECT 55.45 0.44 55.61 0.925 ;
        RECT 55.96 0.44 56.12 0.515 ;
        RECT 56.47 0.44 56.63 0.925 ;
        RECT 56.98 0.44 57.14 0.515 ;
        RECT 57.49 0.44 57.65 0.925 ;
        RECT 58 0.44 58.16 0.515 ;
        RECT 58.455 0.44 58.665 3.34 ;
        RECT 58.96 0.44 59.12 2.44 ;
        RECT 59.47 0.44 59.63 0.515 ;
        RECT 59.98 0.44 60.14 2.44 ;
        RECT 60.49 0.44 60.65 0.515 ;
        RECT 61 0.44 61.16 2.44 ;
        RECT 61.51 0.44 61.67 0.515 ;
        RECT 62.02 0.44 62.18 2.44 ;
        RECT 62.53 0.44 62.69 0.515 ;
        RECT 63.04 0.44 63.2 2.44 ;
        RECT 63.495 0.44 63.705 3.34 ;
        RECT 64 0.44 64.16 0.515 ;
        RECT 64.51 0.44 64.67 0.515 ;
        RECT 65.02 0.44 65.18 0.515 ;
        RECT 65.53 0.44 65.69 0.515 ;
        RECT 66.04 0.44 66.2 0.515 ;
        RECT 66.55 0.44 66.71 0.515 ;
        RECT 67.06 0.44 67.22 0.515 ;
        RECT 67.57 0.44 67.73 0.515 ;
        RECT 68.08 0.44 68.24 0.515 ;
        RECT 1.365 0.515 1.575 0.805 ;
        RECT 2.385 0.515 2.595 0.805 ;
        RECT 3.405 0.515 3.615 0.805 ;
        RECT 4.425 0.515 4.635 0.805 ;
        RECT 6.405 0.515 6.615 0.805 ;
        RECT 7.425 0.515 7.635 0.805 ;
        RECT 8.445 0.515 8.655 0.805 ;
        RECT 9.465 0.515 9.675 0.805 ;
        RECT 21.015 0.515 21.225 0.805 ;
        RECT 21.525 0.515 21.735 0.805 ;
        RECT 22.035 0.515 22.245 0.805 ;
        RECT 22.545 0.515 22.755 0.805 ;
        RECT 23.055 0.515 23.265 0.805 ;
        RECT 23.565 0.515 23.775 0.805 ;
        RECT 24.075 0.515 24.285 0.805 ;
        RECT 24.585 0.515 24.795 0.805 ;
        RECT 25.095 0.515 25.305 0.805 ;
        RECT 25.605 0.515 25.815 0.805 ;
        RECT 27.365 0.515 27.575 0.805 ;
        RECT 29.125 0.515 29.335 0.805 ;
        RECT 30.165 0.515 30.375 0.805 ;
        RECT 31.185 0.515 31.395 0.805 ;
        RECT 32.205 0.515 32.415 0.805 ;
        RECT 33.225 0.515 33.435 0.805 ;
        RECT 35.205 0.515 35.415 0.805 ;
        RECT 36.225 0.515 36.435 0.805 ;
        RECT 37.245 0.515 37.455 0.805 ;
        RECT 38.265 0.515 38.475 0.805 ;
        RECT 39.285 0.515 39.495 0.805 ;
        RECT 41.045 0.515 41.255 0.805 ;
        RECT 42.805 0.515 43.015 0.805 ;
        RECT 43.815 0.515 44.025 0.805 ;
        RECT 44.325 0.515 44.535 0.805 ;
        RECT 44.835 0.515 45.045 0.805 ;
        RECT 45.345 0.515 45.555 0.805 ;
        RECT 45.855 0.515 46.065 0.805 ;
        RECT 46.365 0.515 46.575 0.805 ;
        RECT 46.875 0.515 47.085 0.805 ;
        RECT 47.385 0.515 47.595 0.805 ;
        RECT 47.895 0.515 48.105 0.805 ;
        RECT 54.915 0.515 55.125 0.805 ;
        RECT 55.935 0.515 56.145 0.805 ;
        RECT 56.955 0.515 57.165 0.805 ;
        RECT 57.975 0.515 58.185 0.805 ;
        RECT 59.445 0.515 59.655 0.805 ;
        RECT 60.465 0.515 60.675 0.805 ;
        RECT 61.485 0.515 61.695 0.805 ;
        RECT 62.505 0.515 62.715 0.805 ;
        RECT 63.975 0.515 64.185 0.805 ;
        RECT 64.485 0.515 64.695 0.805 ;
        RECT 64.995 0.515 65.205 0.805 ;
        RECT 65.505 0.515 65.715 0.805 ;
        RECT 66.015 0.515 66.225 0.805 ;
        RECT 66.525 0.515 66.735 0.805 ;
        RECT 67.035 0.515 67.245 0.805 ;
        RECT 67.545 0.515 67.755 0.805 ;
        RECT 68.055 0.515 68.265 0.805 ;
        RECT 1.39 0.805 1.55 1.34 ;
        RECT 2.41 0.805 2.57 1.34 ;
        RECT 3.43 0.805 3.59 1.34 ;
        RECT 4.45 0.805 4.61 1.34 ;
        RECT 6.43 0.805 6.59 1.34 ;
        RECT 7.45 0.805 7.61 1.34 ;
        RECT 8.47 0.805 8.63 1.34 ;
        RECT 9.49 0.805 9.65 1.34 ;
        RECT 21.04 0.805 21.2 1.34 ;
        RECT 21.55 0.805 21.71 1.34 ;
        RECT 22.06 0.805 22.22 1.34 ;
        RECT 22.57 0.805 22.73 1.34 ;
        RECT 23.08 0.805 23.24 1.34 ;
        RECT 23.59 0.805 23.75 1.34 ;
        RECT 24.1 0.805 24.26 1.34 ;
        RECT 24.61 0.805 24.77 1.34 ;
        RECT 25.12 0.805 25.28 1.34 ;
        RECT 25.63 0.805 25.79 1.34 ;
        RECT 27.39 0.805 27.55 1.34 ;
        RECT 29.15 0.805 29.31 1.34 ;
        RECT 30.19 0.805 30.35 1.34 ;
        RECT 31.21 0.805 31.37 1.34 ;
        RECT 32.23 0.805 32.39 1.34 ;
        RECT 33.25 0.805 33.41 1.34 ;
        RECT 35.23 0.805 35.39 1.34 ;
        RECT 36.25 0.805 36.41 1.34 ;
        RECT 37.27 0.805 37.43 1.34 ;
        RECT 38.29 0.805 38.45 1.34 ;
        RECT 39.31 0.805 39.47 1.34 ;
        RECT 41.07 0.805 41.23 1.34 ;
        RECT 42.83 0.805 42.99 1.34 ;
        RECT 43.84 0.805 44 1.34 ;
        RECT 44.35 0.805 44.51 1.34 ;
        RECT 44.86 0.805 45.02 1.34 ;
        RECT 45.37 0.805 45.53 1.34 ;
        RECT 45.88 0.805 46.04 1.34 ;
        RECT 46.39 0.805 46.55 1.34 ;
        RECT 46.9 0.805 47.06 1.34 ;
        RECT 47.41 0.805 47.57 1.34 ;
        RECT 47.92 0.805 48.08 1.34 ;
        RECT 54.94 0.805 55.1 3.34 ;
        RECT 55.96 0.805 56.12 3.34 ;
        RECT 56.98 0.805 57.14 3.34 ;
        RECT 58 0.805 58.16 3.34 ;
        RECT 59.47 0.805 59.63 1.34 ;
        RECT 60.49 0.805 60.65 1.34 ;
        RECT 61.51 0.805 61.67 1.34 ;
        RECT 62.53 0.805 62.69 1.34 ;
        RECT 64 0.805 64.16 3.34 ;
        RECT 64.51 0.805 64.67 1.34 ;
        RECT 65.02 0.805 65.18 3.34 ;
        RECT 65.53 0.805 65.69 1.34 ;
        RECT 66.04 0.805 66.2 3.34 ;
        RECT 66.55 0.805 66.71 1.34 ;
        RECT 67.06 0.805 67.22 3.34 ;
        RECT 67.57 0.805 67.73 1.34 ;
        RECT 68.08 0.805 68.24 3.34 ;
        RECT 11.445 0.925 11.655 1.215 ;
        RECT 12.465 0.925 12.675 1.215 ;
        RECT 13.485 0.925 13.695 1.215 ;
        RECT 14.505 0.925 14.715 1.215 ;
        RECT 16.485 0.925 16.695 1.215 ;
        RECT 17.505 0.925 17.715 1.215 ;
        RECT 18.525 0.925 18.735 1.215 ;
        RECT 19.545 0.925 19.755 1.215 ;
        RECT 29.655 0.925 29.865 1.215 ;
        RECT 30.675 0.925 30.885 1.215 ;
        RECT 31.695 0.925 31.905 1.215 ;
        RECT 32.715 0.925 32.925 1.215 ;
        RECT 33.735 0.925 33.945 1.215 ;
        RECT 34.695 0.925 34.905 1.215 ;
        RECT 35.715 0.925 35.925 1.215 ;
        RECT 36.735 0.925 36.945 1.215 ;
        RECT 37.755 0.925 37.965 1.215 ;
        RECT 38.775 0.925 38.985 1.215 ;
        RECT 49.365 0.925 49.575 1.215 ;
        RECT 50.385 0.925 50.595 1.215 ;
        RECT 51.405 0.925 51.615 1.215 ;
        RECT 52.425 0.925 52.635 1.215 ;
        RECT 54.405 0.925 54.615 1.215 ;
        RECT 55.425 0.925 55.635 1.215 ;
        RECT 56.445 0.925 56.655 1.215 ;
        RECT 57.465 0.925 57.675 1.215 ;
        RECT 11.47 1.215 11.63 1.34 ;
        RECT 12.49 1.215 12.65 1.34 ;
        RECT 13.51 1.215 13.67 1.34 ;
        RECT 14.53 1.215 14.69 1.34 ;
        RECT 16.51 1.215 16.67 1.34 ;
        RECT 17.53 1.215 17.69 1.34 ;
        RECT 18.55 1.215 18.71 1.34 ;
        RECT 19.57 1.215 19.73 1.34 ;
        RECT 29.68 1.215 29.84 1.34 ;
        RECT 30.7 1.215 30.86 1.34 ;
        RECT 31.72 1.215 31.88 1.34 ;
        RECT 32.74 1.215 32.9 1.34 ;
        RECT 33.76 1.215 33.92 1.34 ;
        RECT 34.72 1.215 34.88 1.34 ;
        RECT 35.74 1.215 35.9 1.34 ;
        RECT 36.76 1.215 36.92 1.34 ;
        RECT 37.78 1.215 37.94 1.34 ;
        RECT 38.8 1.215 38.96 1.34 ;
        RECT 49.39 1.215 49.55 1.34 ;
        RECT 50.41 1.215 50.57 1.34 ;
        RECT 51.43 1.215 51.59 1.34 ;
        RECT 52.45 1.215 52.61 1.34 ;
        RECT 54.43 1.215 54.59 1.34 ;
        RECT 55.45 1.215 55.61 1.34 ;
        RECT 56.47 1.215 56.63 1.34 ;
        RECT 57.49 1.215 57.65 1.34 ;
        RECT 0.855 2.44 1.065 2.73 ;
        RECT 1.875 2.44 2.085 2.73 ;
        RECT 2.895 2.44 3.105 2.73 ;
        RECT 3.915 2.44 4.125 2.73 ;
        RECT 4.935 2.44 5.145 2.73 ;
        RECT 10.935 2.44 11.145 2.73 ;
        RECT 11.955 2.44 12.165 2.73 ;
        RECT 12.975 2.44 13.185 2.73 ;
        RECT 13.995 2.44 14.205 2.73 ;
        RECT 15.015 2.44 15.225 2.73 ;
        RECT 49.875 2.44 50.085 2.73 ;
        RECT 50.895 2.44 51.105 2.73 ;
        RECT 51.915 2.44 52.125 2.73 ;
        RECT 52.935 2.44 53.145 2.73 ;
        RECT 58.935 2.44 59.145 2.73 ;
        RECT 59.955 2.44 60.165 2.73 ;
        RECT 60.975 2.44 61.185 2.73 ;
        RECT 61.995 2.44 62.205 2.73 ;
        RECT 63.015 2.44 63.225 2.73 ;
        RECT 0.88 2.73 1.04 3.34 ;
        RECT 1.9 2.73 2.06 3.34 ;
        RECT 2.92 2.73 3.08 3.34 ;
        RECT 3.94 2.73 4.1 3.34 ;
        RECT 4.96 2.73 5.12 3.34 ;
        RECT 10.96 2.73 11.12 3.34 ;
        RECT 11.98 2.73 12.14 3.34 ;
        RECT 13 2.73 13.16 3.34 ;
        RECT 14.02 2.73 14.18 3.34 ;
        RECT 15.04 2.73 15.2 3.34 ;
        RECT 49.9 2.73 50.06 3.34 ;
        RECT 50.92 2.73 51.08 3.34 ;
        RECT 51.94 2.73 52.1 3.34 ;
        RECT 52.96 2.73 53.12 3.34 ;
        RECT 58.96 2.73 59.12 3.34 ;
        RECT 59.98 2.73 60.14 3.34 ;
        RECT 61 2.73 61.16 3.34 ;
        RECT 62.02 2.73 62.18 3.34 ;
        RECT 63.04 2.73 63.2 3.34 ;
        RECT 5.895 2.85 6.105 3.14 ;
        RECT 6.915 2.85 7.125 3.14 ;
        RECT 7.935 2.85 8.145 3.14 ;
        RECT 8.955 2.85 9.165 3.14 ;
        RECT 9.975 2.85 10.185 3.14 ;
        RECT 15.975 2.85 16.185 3.14 ;
        RECT 16.995 2.85 17.205 3.14 ;
        RECT 18.015 2.85 18.225 3.14 ;
        RECT 19.035 2.85 19.245 3.14 ;
        RECT 20.055 2.85 20.265 3.14 ;
        RECT 5.92 3.14 6.08 3.34 ;
        RECT 6.94 3.14 7.1 3.34 ;
        RECT 7.96 3.14 8.12 3.34 ;
        RECT 8.98 3.14 9.14 3.34 ;
        RECT 10 3.14 10.16 3.34 ;
        RECT 16 3.14 16.16 3.34 ;
        RECT 17.02 3.14 17.18 3.34 ;
        RECT 18.04 3.14 18.2 3.34 ;
        RECT 19.06 3.14 19.22 3.34 ;
        RECT 20.08 3.14 20.24 3.34 ;
      LAYER Metal2 ;
        RECT 1.37 0.105 1.57 1.34 ;
        RECT 2.39 0.105 2.59 1.34 ;
        RECT 3.41 0.105 3.61 1.34 ;
        RECT 4.43 0.105 4.63 1.34 ;
        RECT 6.41 0.105 6.61 1.34 ;
        RECT 7.43 0.105 7.63 1.34 ;
        RECT 8.45 0.105 8.65 1.34 ;
        RECT 9.47 0.105 9.67 1.34 ;
        RECT 11.45 0.105 11.65 1.34 ;
        RECT 12.47 0.105 12.67 1.34 ;
        RECT 13.49 0.105 13.69 1.34 ;
        RECT 14.51 0.105 14.71 1.34 ;
        RECT 16.49 0.105 16.69 1.34 ;
        RECT 17.51 0.105 17.71 1.34 ;
        RECT 18.53 0.105 18.73 1.34 ;
        RECT 19.55 0.105 19.75 1.34 ;
        RECT 21.02 0.105 21.22 1.34 ;
        RECT 21.53 0.105 21.73 1.34 ;
        RECT 22.04 0.105 22.24 1.34 ;
        RECT 22.55 0.105 22.75 1.34 ;
        RECT 23.06 0.105 23.26 1.34 ;
        RECT 23.57 0.105 23.77 1.34 ;
        RECT 24.08 0.105 24.28 1.34 ;
        RECT 24.59 0.105 24.79 1.34 ;
        RECT 25.1 0.105 25.3 1.34 ;
        RECT 25.61 0.105 25.81 1.34 ;
        RECT 27.37 0.105 27.57 1.34 ;
        RECT 29.13 0.105 29.33 1.34 ;
        RECT 29.66 0.105 29.86 1.34 ;
        RECT 30.17 0.105 30.37 1.34 ;
        RECT 30.68 0.105 30.88 1.34 ;
        RECT 31.19 0.105 31.39 1.34 ;
        RECT 31.7 0.105 31.9 1.34 ;
        RECT 32.21 0.105 32.41 1.34 ;
        RECT 32.72 0.105 32.92 1.34 ;
        RECT 33.23 0.105 33.43 1.34 ;
        RECT 33.74 0.105 33.94 1.34 ;
        RECT 34.7 0.105 34.9 1.34 ;
        RECT 35.21 0.105 35.41 1.34 ;
        RECT 35.72 0.105 35.92 1.34 ;
        RECT 36.23 0.105 36.43 1.34 ;
        RECT 36.74 0.105 36.94 1.34 ;
        RECT 37.25 0.105 37.45 1.34 ;
        RECT 37.76 0.105 37.96 1.34 ;
        RECT 38.27 0.105 38.47 1.34 ;
        RECT 38.78 0.105 38.98 1.34 ;
        RECT 39.29 0.105 39.49 1.34 ;
        RECT 41.05 0.105 41.25 1.34 ;
        RECT 42.81 0.105 43.01 1.34 ;
        RECT 43.82 0.105 44.02 1.34 ;
        RECT 44.33 0.105 44.53 1.34 ;
        RECT 44.84 0.105 45.04 1.34 ;
        RECT 45.35 0.105 45.55 1.34 ;
        RECT 45.86 0.105 46.06 1.34 ;
        RECT 46.37 0.105 46.57 1.34 ;
        RECT 46.88 0.105 47.08 1.34 ;
        RECT 47.39 0.105 47.59 1.34 ;
        RECT 47.9 0.105 48.1 1.34 ;
        RECT 48.38 0.105 48.58 1.34 ;
        RECT 49.37 0.105 49.57 1.34 ;
        RECT 50.39 0.105 50.59 1.34 ;
        RECT 51.41 0.105 51.61 1.34 ;
        RECT 52.43 0.105 52.63 1.34 ;
        RECT 54.41 0.105 54.61 1.34 ;
        RECT 54.92 0.105 55.12 1.34 ;
        RECT 55.43 0.105 55.63 1.34 ;
        RECT 55.94 0.105 56.14 1.34 ;
        RECT 56.45 0.105 56.65 1.34 ;
        RECT 56.96 0.105 57.16 1.34 ;
        RECT 57.47 0.105 57.67 1.34 ;
        RECT 57.98 0.105 58.18 1.34 ;
        RECT 59.45 0.105 59.65 1.34 ;
        RECT 60.47 0.105 60.67 1.34 ;
        RECT 61.49 0.105 61.69 1.34 ;
        RECT 62.51 0.105 62.71 1.34 ;
        RECT 63.98 0.105 64.18 1.34 ;
        RECT 64.49 0.105 64.69 1.34 ;
        RECT 65 0.105 65.2 1.34 ;
        RECT 65.51 0.105 65.71 1.34 ;
        RECT 66.02 0.105 66.22 1.34 ;
        RECT 66.53 0.105 66.73 1.34 ;
        RECT 67.04 0.105 67.24 1.34 ;
        RECT 67.55 0.105 67.75 1.34 ;
        RECT 68.06 0.105 68.26 1.34 ;
        RECT 0.38 2.44 0.58 3.675 ;
        RECT 0.86 2.44 1.06 3.675 ;
        RECT 1.88 2.44 2.08 3.675 ;
        RECT 2.9 2.44 3.1 3.675 ;
        RECT 3.92 2.44 4.12 3.675 ;
        RECT 4.94 2.44 5.14 3.675 ;
        RECT 5.42 2.44 5.62 3.675 ;
        RECT 5.9 2.44 6.1 3.675 ;
        RECT 6.92 2.44 7.12 3.675 ;
        RECT 7.94 2.44 8.14 3.675 ;
        RECT 8.96 2.44 9.16 3.675 ;
        RECT 9.98 2.44 10.18 3.675 ;
        RECT 10.94 2.44 11.14 3.675 ;
        RECT 11.96 2.44 12.16 3.675 ;
        RECT 12.98 2.44 13.18 3.675 ;
        RECT 14 2.44 14.2 3.675 ;
        RECT 15.02 2.44 15.22 3.675 ;
        RECT 15.98 2.44 16.18 3.675 ;
        RECT 17 2.44 17.2 3.675 ;
        RECT 18.02 2.44 18.22 3.675 ;
        RECT 19.04 2.44 19.24 3.675 ;
        RECT 20.06 2.44 20.26 3.675 ;
        RECT 43.34 2.44 43.54 3.675 ;
        RECT 49.88 2.44 50.08 3.675 ;
        RECT 50.9 2.44 51.1 3.675 ;
        RECT 51.92 2.44 52.12 3.675 ;
        RECT 52.94 2.44 53.14 3.675 ;
        RECT 53.42 2.44 53.62 3.675 ;
        RECT 58.46 2.44 58.66 3.675 ;
        RECT 58.94 2.44 59.14 3.675 ;
        RECT 59.96 2.44 60.16 3.675 ;
        RECT 60.98 2.44 61.18 3.675 ;
        RECT 62 2.44 62.2 3.675 ;
        RECT 63.02 2.44 63.22 3.675 ;
        RECT 63.5 2.44 63.7 3.675 ;
      LAYER Metal3 ;
        RECT 1.325 0.15 25.345 0.35 ;
        RECT 43.775 0.15 67.795 0.35 ;
        RECT 11.405 0.56 33.985 0.76 ;
        RECT 34.655 0.56 57.715 0.76 ;
        RECT 21.485 0.97 33.475 1.17 ;
        RECT 35.165 0.97 47.635 1.17 ;
        RECT 48.335 0.97 68.305 1.17 ;
        RECT 0.335 2.485 63.745 2.685 ;
        RECT 0.815 2.895 58.705 3.095 ;
        RECT 20.495 3.305 43.585 3.505 ;
        RECT 48.815 3.305 63.265 3.505 ;
      LAYER Via1 ;
        RECT 1.375 0.565 1.565 0.755 ;
        RECT 2.395 0.565 2.585 0.755 ;
        RECT 3.415 0.565 3.605 0.755 ;
        RECT 4.435 0.565 4.625 0.755 ;
        RECT 6.415 0.565 6.605 0.755 ;
        RECT 7.435 0.565 7.625 0.755 ;
        RECT 8.455 0.565 8.645 0.755 ;
        RECT 9.475 0.565 9.665 0.755 ;
        RECT 21.025 0.565 21.215 0.755 ;
        RECT 21.535 0.565 21.725 0.755 ;
        RECT 22.045 0.565 22.235 0.755 ;
        RECT 22.555 0.565 22.745 0.755 ;
        RECT 23.065 0.565 23.255 0.755 ;
        RECT 23.575 0.565 23.765 0.755 ;
        RECT 24.085 0.565 24.275 0.755 ;
        RECT 24.595 0.565 24.785 0.755 ;
        RECT 25.105 0.565 25.295 0.755 ;
        RECT 25.615 0.565 25.805 0.755 ;
        RECT 27.375 0.565 27.565 0.755 ;
        RECT 29.135 0.565 29.325 0.755 ;
        RECT 30.175 0.565 30.365 0.755 ;
        RECT 31.195 0.565 31.385 0.755 ;
        RECT 32.215 0.565 32.405 0.755 ;
        RECT 33.235 0.565 33.425 0.755 ;
        RECT 35.215 0.565 35.405 0.755 ;
        RECT 36.235 0.565 36.425 0.755 ;
        RECT 37.255 0.565 37.445 0.755 ;
        RECT 38.275 0.565 38.465 0.755 ;
        RECT 39.295 0.565 39.485 0.755 ;
        RECT 41.055 0.565 41.245 0.755 ;
        RECT 42.815 0.565 43.005 0.755 ;
        RECT 43.825 0.565 44.015 0.755 ;
        RECT 44.335 0.565 44.525 0.755 ;
        RECT 44.845 0.565 45.035 0.755 ;
        RECT 45.355 0.565 45.545 0.755 ;
        RECT 45.865 0.565 46.055 0.755 ;
        RECT 46.375 0.565 46.565 0.755 ;
        RECT 46.885 0.565 47.075 0.755 ;
        RECT 47.395 0.565 47.585 0.755 ;
        RECT 47.905 0.565 48.095 0.755 ;
        RECT 48.385 0.565 48.575 0.755 ;
        RECT 53.905 0.565 54.095 0.755 ;
        RECT 54.925 0.565 55.115 0.755 ;
        RECT 55.945 0.565 56.135 0.755 ;
        RECT 56.965 0.565 57.155 0.755 ;
        RECT 57.985 0.565 58.175 0.755 ;
        RECT 59.455 0.565 59.645 0.755 ;
        RECT 60.475 0.565 60.665 0.755 ;
        RECT 61.495 0.565 61.685 0.755 ;
        RECT 62.515 0.565 62.705 0.755 ;
        RECT 63.985 0.565 64.175 0.755 ;
        RECT 64.495 0.565 64.685 0.755 ;
        RECT 65.005 0.565 65.195 0.755 ;
        RECT 65.515 0.565 65.705 0.755 ;
        RECT 66.025 0.565 66.215 0.755 ;
        RECT 66.535 0.565 66.725 0.755 ;
        RECT 67.045 0.565 67.235 0.755 ;
        RECT 67.555 0.565 67.745 0.755 ;
        RECT 68.065 0.565 68.255 0.755 ;
        RECT 11.455 0.975 11.645 1.165 ;
        RECT 12.475 0.975 12.665 1.165 ;
        RECT 13.495 0.975 13.685 1.165 ;
        RECT 14.515 0.975 14.705 1.165 ;
        RECT 16.495 0.975 16.685 1.165 ;
        RECT 17.515 0.975 17.705 1.165 ;
        RECT 18.535 0.975 18.725 1.165 ;
        RECT 19.555 0.975 19.745 1.165 ;
        RECT 29.665 0.975 29.855 1.165 ;
        RECT 30.685 0.975 30.875 1.165 ;
        RECT 31.705 0.975 31.895 1.165 ;
        RECT 32.725 0.975 32.915 1.165 ;
        RECT 33.745 0.975 33.935 1.165 ;
        RECT 34.705 0.975 34.895 1.165 ;
        RECT 35.725 0.975 35.915 1.165 ;
        RECT 36.745 0.975 36.935 1.165 ;
        RECT 37.765 0.975 37.955 1.165 ;
        RECT 38.785 0.975 38.975 1.165 ;
        RECT 49.375 0.975 49.565 1.165 ;
        RECT 50.395 0.975 50.585 1.165 ;
        RECT 51.415 0.975 51.605 1.165 ;
        RECT 52.435 0.975 52.625 1.165 ;
        RECT 54.415 0.975 54.605 1.165 ;
        RECT 55.435 0.975 55.625 1.165 ;
        RECT 56.455 0.975 56.645 1.165 ;
        RECT 57.475 0.975 57.665 1.165 ;
        RECT 26.495 1.555 26.685 1.745 ;
        RECT 28.255 1.555 28.445 1.745 ;
        RECT 40.175 1.555 40.365 1.745 ;
        RECT 41.935 1.555 42.125 1.745 ;
        RECT 1.375 2.035 1.565 2.225 ;
        RECT 2.395 2.035 2.585 2.225 ;
        RECT 6.415 2.035 6.605 2.225 ;
        RECT 7.435 2.035 7.625 2.225 ;
        RECT 49.375 2.035 49.565 2.225 ;
        RECT 50.395 2.035 50.585 2.225 ;
        RECT 54.415 2.035 54.605 2.225 ;
        RECT 55.435 2.035 55.625 2.225 ;
        RECT 0.865 2.49 1.055 2.68 ;
        RECT 1.885 2.49 2.075 2.68 ;
        RECT 2.905 2.49 3.095 2.68 ;
        RECT 3.925 2.49 4.115 2.68 ;
        RECT 4.945 2.49 5.135 2.68 ;
        RECT 5.425 2.49 5.615 2.68 ;
        RECT 10.945 2.49 11.135 2.68 ;
        RECT 11.965 2.49 12.155 2.68 ;
        RECT 12.985 2.49 13.175 2.68 ;
        RECT 14.005 2.49 14.195 2.68 ;
        RECT 15.025 2.49 15.215 2.68 ;
        RECT 20.545 2.49 20.735 2.68 ;
        RECT 43.345 2.49 43.535 2.68 ;
        RECT 48.865 2.49 49.055 2.68 ;
        RECT 49.885 2.49 50.075 2.68 ;
        RECT 50.905 2.49 51.095 2.68 ;
        RECT 51.925 2.49 52.115 2.68 ;
        RECT 52.945 2.49 53.135 2.68 ;
        RECT 53.425 2.49 53.615 2.68 ;
        RECT 58.465 2.49 58.655 2.68 ;
        RECT 58.945 2.49 59.135 2.68 ;
        RECT 59.965 2.49 60.155 2.68 ;
        RECT 60.985 2.49 61.175 2.68 ;
        RECT 62.005 2.49 62.195 2.68 ;
        RECT 63.025 2.49 63.215 2.68 ;
        RECT 0.385 2.9 0.575 3.09 ;
        RECT 5.905 2.9 6.095 3.09 ;
        RECT 6.925 2.9 7.115 3.09 ;
        RECT 7.945 2.9 8.135 3.09 ;
        RECT 8.965 2.9 9.155 3.09 ;
        RECT 9.985 2.9 10.175 3.09 ;
        RECT 15.985 2.9 16.175 3.09 ;
        RECT 17.005 2.9 17.195 3.09 ;
        RECT 18.025 2.9 18.215 3.09 ;
        RECT 19.045 2.9 19.235 3.09 ;
        RECT 20.065 2.9 20.255 3.09 ;
        RECT 63.505 2.9 63.695 3.09 ;
      LAYER Via2 ;
        RECT 1.375 0.155 1.565 0.345 ;
        RECT 2.395 0.155 2.585 0.345 ;
        RECT 3.415 0.155 3.605 0.345 ;
        RECT 4.435 0.155 4.625 0.345 ;
        RECT 6.415 0.155 6.605 0.345 ;
        RECT 7.435 0.155 7.625 0.345 ;
        RECT 8.455 0.155 8.645 0.345 ;
        RECT 9.475 0.155 9.665 0.345 ;
        RECT 21.025 0.155 21.215 0.345 ;
        RECT 22.045 0.155 22.235 0.345 ;
        RECT 23.065 0.155 23.255 0.345 ;
        RECT 24.085 0.155 24.275 0.345 ;
        RECT 25.105 0.155 25.295 0.345 ;
        RECT 43.825 0.155 44.015 0.345 ;
        RECT 44.845 0.155 45.035 0.345 ;
        RECT 45.865 0.155 46.055 0.345 ;
        RECT 46.885 0.155 47.075 0.345 ;
        RECT 47.905 0.155 48.095 0.345 ;
        RECT 59.455 0.155 59.645 0.345 ;
        RECT 60.475 0.155 60.665 0.345 ;
        RECT 61.495 0.155 61.685 0.345 ;
        RECT 62.515 0.155 62.705 0.345 ;
        RECT 64.495 0.155 64.685 0.345 ;
        RECT 65.515 0.155 65.705 0.345 ;
        RECT 66.535 0.155 66.725 0.345 ;
        RECT 67.555 0.155 67.745 0.345 ;
        RECT 11.455 0.565 11.645 0.755 ;
        RECT 12.475 0.565 12.665 0.755 ;
        RECT 13.495 0.565 13.685 0.755 ;
        RECT 14.515 0.565 14.705 0.755 ;
        RECT 16.495 0.565 16.685 0.755 ;
        RECT 17.515 0.565 17.705 0.755 ;
        RECT 18.535 0.565 18.725 0.755 ;
        RECT 19.555 0.565 19.745 0.755 ;
        RECT 29.665 0.565 29.855 0.755 ;
        RECT 30.685 0.565 30.875 0.755 ;
        RECT 31.705 0.565 31.895 0.755 ;
        RECT 32.725 0.565 32.915 0.755 ;
        RECT 33.745 0.565 33.935 0.755 ;
        RECT 34.705 0.565 34.895 0.755 ;
        RECT 35.725 0.565 35.915 0.755 ;
        RECT 36.745 0.565 36.935 0.755 ;
        RECT 37.765 0.565 37.955 0.755 ;
        RECT 38.785 0.565 38.975 0.755 ;
        RECT 49.375 0.565 49.565 0.755 ;
        RECT 50.395 0.565 50.585 0.755 ;
        RECT 51.415 0.565 51.605 0.755 ;
        RECT 52.435 0.565 52.625 0.755 ;
        RECT 54.415 0.565 54.605 0.755 ;
        RECT 55.435 0.565 55.625 0.755 ;
        RECT 56.455 0.565 56.645 0.755 ;
        RECT 57.475 0.565 57.665 0.755 ;
        RECT 21.535 0.975 21.725 1.165 ;
        RECT 22.555 0.975 22.745 1.165 ;
        RECT 23.575 0.975 23.765 1.165 ;
        RECT 24.595 0.975 24.785 1.165 ;
        RECT 25.615 0.975 25.805 1.165 ;
        RECT 27.375 0.975 27.565 1.165 ;
        RECT 29.135 0.975 29.325 1.165 ;
        RECT 30.175 0.975 30.365 1.165 ;
        RECT 31.195 0.975 31.385 1.165 ;
        RECT 32.215 0.975 32.405 1.165 ;
        RECT 33.235 0.975 33.425 1.165 ;
        RECT 35.215 0.975 35.405 1.165 ;
        RECT 36.235 0.975 36.425 1.165 ;
        RECT 37.255 0.975 37.445 1.165 ;
        RECT 38.275 0.975 38.465 1.165 ;
        RECT 39.295 0.975 39.485 1.165 ;
        RECT 41.055 0.975 41.245 1.165 ;
        RECT 42.815 0.975 43.005 1.165 ;
        RECT 44.335 0.975 44.525 1.165 ;
        RECT 45.355 0.975 45.545 1.165 ;
        RECT 46.375 0.975 46.565 1.165 ;
        RECT 47.395 0.975 47.585 1.165 ;
        RECT 48.385 0.975 48.575 1.165 ;
        RECT 53.905 0.975 54.095 1.165 ;
        RECT 54.925 0.975 55.115 1.165 ;
        RECT 55.945 0.975 56.135 1.165 ;
        RECT 56.965 0.975 57.155 1.165 ;
        RECT 57.985 0.975 58.175 1.165 ;
        RECT 63.985 0.975 64.175 1.165 ;
        RECT 65.005 0.975 65.195 1.165 ;
        RECT 66.025 0.975 66.215 1.165 ;
        RECT 67.045 0.975 67.235 1.165 ;
        RECT 68.065 0.975 68.255 1.165 ;
        RECT 0.385 2.49 0.575 2.68 ;
        RECT 5.905 2.49 6.095 2.68 ;
        RECT 6.925 2.49 7.115 2.68 ;
        RECT 7.945 2.49 8.135 2.68 ;
        RECT 8.965 2.49 9.155 2.68 ;
        RECT 9.985 2.49 10.175 2.68 ;
        RECT 15.985 2.49 16.175 2.68 ;
        RECT 17.005 2.49 17.195 2.68 ;
        RECT 18.025 2.49 18.215 2.68 ;
        RECT 19.045 2.49 19.235 2.68 ;
        RECT 20.065 2.49 20.255 2.68 ;
        RECT 63.505 2.49 63.695 2.68 ;
        RECT 0.865 2.9 1.055 3.09 ;
        RECT 1.885 2.9 2.075 3.09 ;
        RECT 2.905 2.9 3.095 3.09 ;
        RECT 3.925 2.9 4.115 3.09 ;
        RECT 4.945 2.9 5.135 3.09 ;
        RECT 5.425 2.9 5.615 3.09 ;
        RECT 10.945 2.9 11.135 3.09 ;
        RECT 11.965 2.9 12.155 3.09 ;
        RECT 12.985 2.9 13.175 3.09 ;
        RECT 14.005 2.9 14.195 3.09 ;
        RECT 15.025 2.9 15.215 3.09 ;
        RECT 58.465 2.9 58.655 3.09 ;
        RECT 20.545 3.31 20.735 3.5 ;
        RECT 43.345 3.31 43.535 3.5 ;
        RECT 48.865 3.31 49.055 3.5 ;
        RECT 49.885 3.31 50.075 3.5 ;
        RECT 50.905 3.31 51.095 3.5 ;
        RECT 51.925 3.31 52.115 3.5 ;
        RECT 52.945 3.31 53.135 3.5 ;
        RECT 53.425 3.31 53.615 3.5 ;
        RECT 58.945 3.31 59.135 3.5 ;
        RECT 59.965 3.31 60.155 3.5 ;
        RECT 60.985 3.31 61.175 3.5 ;
        RECT 62.005 3.31 62.195 3.5 ;
        RECT 63.025 3.31 63.215 3.5 ;
  END
END mcml_dff_x2

END LIBRARY
