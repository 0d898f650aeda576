VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_dlat_x2
  CLASS BLOCK ;
  FOREIGN mcml_dlat_x2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 35.04 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 35.04 0.22 ;
        RECT 26.51 0.22 26.67 1.34 ;
        RECT 28.27 0.22 28.43 1.34 ;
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
        RECT 0 3.56 35.04 4 ;
    END
  END VDD
  PIN QN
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
  END QN
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 0.44 0.585 3.34 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.92 0.44 6.08 2.44 ;
        RECT 5.895 2.44 6.105 2.73 ;
        RECT 5.92 2.73 6.08 3.34 ;
      LAYER Metal2 ;
        RECT 5.9 2.44 6.1 3.675 ;
    END
  END Q
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.415 0.44 5.625 3.34 ;
    END
  END DN
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 20.535 0.44 20.745 3.34 ;
    END
  END CK
  PIN CKN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 29.655 0.44 29.865 3.34 ;
    END
  END CKN
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 26.415 1.52 26.765 1.78 ;
        RECT 28.175 1.52 28.525 1.78 ;
      LAYER Metal2 ;
        RECT 0 1.55 35.04 1.75 ;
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
        RECT 0 2.03 35.04 2.23 ;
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
        RECT 6.94 0.44 7.1 2.44 ;
        RECT 7.45 0.44 7.61 0.515 ;
        RECT 7.96 0.44 8.12 2.44 ;
        RECT 8.47 0.44 8.63 0.515 ;
        RECT 8.98 0.44 9.14 2.44 ;
        RECT 9.49 0.44 9.65 0.515 ;
        RECT 10 0.44 10.16 2.44 ;
        RECT 10.455 0.44 10.665 3.34 ;
        RECT 10.96 0.44 11.12 2.85 ;
        RECT 11.47 0.44 11.63 0.925 ;
        RECT 11.98 0.44 12.14 2.85 ;
        RECT 12.49 0.44 12.65 0.925 ;
        RECT 13 0.44 13.16 2.85 ;
        RECT 13.51 0.44 13.67 0.925 ;
        RECT 14.02 0.44 14.18 2.85 ;
        RECT 14.53 0.44 14.69 0.925 ;
        RECT 15.04 0.44 15.2 2.85 ;
        RECT 15.495 0.44 15.705 3.34 ;
        RECT 16 0.44 16.16 2.44 ;
        RECT 16.51 0.44 16.67 0.925 ;
        RECT 17.02 0.44 17.18 2.44 ;
        RECT 17.53 0.44 17.69 0.925 ;
        RECT 18.04 0.44 18.2 2.44 ;
        RECT 18.55 0.44 18.71 0.925 ;
        RECT 19.06 0.44 19.22 2.44 ;
        RECT 19.57 0.44 19.73 0.925 ;
        RECT 20.08 0.44 20.24 2.44 ;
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
        RECT 30.16 0.44 30.32 0.925 ;
        RECT 30.67 0.44 30.83 0.515 ;
        RECT 31.18 0.44 31.34 0.925 ;
        RECT 31.69 0.44 31.85 0.515 ;
        RECT 32.2 0.44 32.36 0.925 ;
        RECT 32.71 0.44 32.87 0.515 ;
        RECT 33.22 0.44 33.38 0.925 ;
        RECT 33.73 0.44 33.89 0.515 ;
        RECT 34.24 0.44 34.4 0.925 ;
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
        RECT 30.645 0.515 30.855 0.805 ;
        RECT 31.665 0.515 31.875 0.805 ;
        RECT 32.685 0.515 32.895 0.805 ;
        RECT 33.705 0.515 33.915 0.805 ;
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
        RECT 30.67 0.805 30.83 1.34 ;
        RECT 31.69 0.805 31.85 1.34 ;
        RECT 32.71 0.805 32.87 1.34 ;
        RECT 33.73 0.805 33.89 1.34 ;
        RECT 11.445 0.925 11.655 1.215 ;
        RECT 12.465 0.925 12.675 1.215 ;
        RECT 13.485 0.925 13.695 1.215 ;
        RECT 14.505 0.925 14.715 1.215 ;
        RECT 16.485 0.925 16.695 1.215 ;
        RECT 17.505 0.925 17.715 1.215 ;
        RECT 18.525 0.925 18.735 1.215 ;
        RECT 19.545 0.925 19.755 1.215 ;
        RECT 30.135 0.925 30.345 1.215 ;
        RECT 31.155 0.925 31.365 1.215 ;
        RECT 32.175 0.925 32.385 1.215 ;
        RECT 33.195 0.925 33.405 1.215 ;
        RECT 34.215 0.925 34.425 1.215 ;
        RECT 11.47 1.215 11.63 1.34 ;
        RECT 12.49 1.215 12.65 1.34 ;
        RECT 13.51 1.215 13.67 1.34 ;
        RECT 14.53 1.215 14.69 1.34 ;
        RECT 16.51 1.215 16.67 1.34 ;
        RECT 17.53 1.215 17.69 1.34 ;
        RECT 18.55 1.215 18.71 1.34 ;
        RECT 19.57 1.215 19.73 1.34 ;
        RECT 30.16 1.215 30.32 1.34 ;
        RECT 31.18 1.215 31.34 1.34 ;
        RECT 32.2 1.215 32.36 1.34 ;
        RECT 33.22 1.215 33.38 1.34 ;
        RECT 34.24 1.215 34.4 1.34 ;
        RECT 6.915 2.44 7.125 2.73 ;
        RECT 7.935 2.44 8.145 2.73 ;
        RECT 8.955 2.44 9.165 2.73 ;
        RECT 9.975 2.44 10.185 2.73 ;
        RECT 15.975 2.44 16.185 2.73 ;
        RECT 16.995 2.44 17.205 2.73 ;
        RECT 18.015 2.44 18.225 2.73 ;
        RECT 19.035 2.44 19.245 2.73 ;
        RECT 20.055 2.44 20.265 2.73 ;
        RECT 6.94 2.73 7.1 3.34 ;
        RECT 7.96 2.73 8.12 3.34 ;
        RECT 8.98 2.73 9.14 3.34 ;
        RECT 10 2.73 10.16 3.34 ;
        RECT 16 2.73 16.16 3.34 ;
        RECT 17.02 2.73 17.18 3.34 ;
        RECT 18.04 2.73 18.2 3.34 ;
        RECT 19.06 2.73 19.22 3.34 ;
        RECT 20.08 2.73 20.24 3.34 ;
        RECT 1.875 2.85 2.085 3.14 ;
        RECT 2.895 2.85 3.105 3.14 ;
        RECT 3.915 2.85 4.125 3.14 ;
        RECT 4.935 2.85 5.145 3.14 ;
        RECT 10.935 2.85 11.145 3.14 ;
        RECT 11.955 2.85 12.165 3.14 ;
        RECT 12.975 2.85 13.185 3.14 ;
        RECT 13.995 2.85 14.205 3.14 ;
        RECT 15.015 2.85 15.225 3.14 ;
        RECT 1.9 3.14 2.06 3.34 ;
        RECT 2.92 3.14 3.08 3.34 ;
        RECT 3.94 3.14 4.1 3.34 ;
        RECT 4.96 3.14 5.12 3.34 ;
        RECT 10.96 3.14 11.12 3.34 ;
        RECT 11.98 3.14 12.14 3.34 ;
        RECT 13 3.14 13.16 3.34 ;
        RECT 14.02 3.14 14.18 3.34 ;
        RECT 15.04 3.14 15.2 3.34 ;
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
        RECT 30.14 0.105 30.34 1.34 ;
        RECT 30.65 0.105 30.85 1.34 ;
        RECT 31.16 0.105 31.36 1.34 ;
        RECT 31.67 0.105 31.87 1.34 ;
        RECT 32.18 0.105 32.38 1.34 ;
        RECT 32.69 0.105 32.89 1.34 ;
        RECT 33.2 0.105 33.4 1.34 ;
        RECT 33.71 0.105 33.91 1.34 ;
        RECT 34.22 0.105 34.42 1.34 ;
        RECT 1.88 2.44 2.08 3.675 ;
        RECT 2.9 2.44 3.1 3.675 ;
        RECT 3.92 2.44 4.12 3.675 ;
        RECT 4.94 2.44 5.14 3.675 ;
        RECT 6.92 2.44 7.12 3.675 ;
        RECT 7.94 2.44 8.14 3.675 ;
        RECT 8.96 2.44 9.16 3.675 ;
        RECT 9.98 2.44 10.18 3.675 ;
        RECT 10.46 2.44 10.66 3.675 ;
        RECT 10.94 2.44 11.14 3.675 ;
        RECT 11.96 2.44 12.16 3.675 ;
        RECT 12.98 2.44 13.18 3.675 ;
        RECT 14 2.44 14.2 3.675 ;
        RECT 15.02 2.44 15.22 3.675 ;
        RECT 15.5 2.44 15.7 3.675 ;
        RECT 15.98 2.44 16.18 3.675 ;
        RECT 17 2.44 17.2 3.675 ;
        RECT 18.02 2.44 18.22 3.675 ;
        RECT 19.04 2.44 19.24 3.675 ;
        RECT 20.06 2.44 20.26 3.675 ;
      LAYER Metal3 ;
        RECT 1.325 0.15 25.345 0.35 ;
        RECT 11.405 0.56 34.465 0.76 ;
        RECT 21.485 0.97 33.955 1.17 ;
        RECT 0.815 2.485 15.745 2.685 ;
        RECT 5.855 2.895 20.305 3.095 ;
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
        RECT 30.655 0.565 30.845 0.755 ;
        RECT 31.675 0.565 31.865 0.755 ;
        RECT 32.695 0.565 32.885 0.755 ;
        RECT 33.715 0.565 33.905 0.755 ;
        RECT 11.455 0.975 11.645 1.165 ;
        RECT 12.475 0.975 12.665 1.165 ;
        RECT 13.495 0.975 13.685 1.165 ;
        RECT 14.515 0.975 14.705 1.165 ;
        RECT 16.495 0.975 16.685 1.165 ;
        RECT 17.515 0.975 17.705 1.165 ;
        RECT 18.535 0.975 18.725 1.165 ;
        RECT 19.555 0.975 19.745 1.165 ;
        RECT 30.145 0.975 30.335 1.165 ;
        RECT 31.165 0.975 31.355 1.165 ;
        RECT 32.185 0.975 32.375 1.165 ;
        RECT 33.205 0.975 33.395 1.165 ;
        RECT 34.225 0.975 34.415 1.165 ;
        RECT 26.495 1.555 26.685 1.745 ;
        RECT 28.255 1.555 28.445 1.745 ;
        RECT 1.375 2.035 1.565 2.225 ;
        RECT 2.395 2.035 2.585 2.225 ;
        RECT 6.415 2.035 6.605 2.225 ;
        RECT 7.435 2.035 7.625 2.225 ;
        RECT 5.905 2.49 6.095 2.68 ;
        RECT 6.925 2.49 7.115 2.68 ;
        RECT 7.945 2.49 8.135 2.68 ;
        RECT 8.965 2.49 9.155 2.68 ;
        RECT 9.985 2.49 10.175 2.68 ;
        RECT 10.465 2.49 10.655 2.68 ;
        RECT 15.985 2.49 16.175 2.68 ;
        RECT 17.005 2.49 17.195 2.68 ;
        RECT 18.025 2.49 18.215 2.68 ;
        RECT 19.045 2.49 19.235 2.68 ;
        RECT 20.065 2.49 20.255 2.68 ;
        RECT 0.865 2.9 1.055 3.09 ;
        RECT 1.885 2.9 2.075 3.09 ;
        RECT 2.905 2.9 3.095 3.09 ;
        RECT 3.925 2.9 4.115 3.09 ;
        RECT 4.945 2.9 5.135 3.09 ;
        RECT 10.945 2.9 11.135 3.09 ;
        RECT 11.965 2.9 12.155 3.09 ;
        RECT 12.985 2.9 13.175 3.09 ;
        RECT 14.005 2.9 14.195 3.09 ;
        RECT 15.025 2.9 15.215 3.09 ;
        RECT 15.505 2.9 15.695 3.09 ;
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
        RECT 11.455 0.565 11.645 0.755 ;
        RECT 12.475 0.565 12.665 0.755 ;
        RECT 13.495 0.565 13.685 0.755 ;
        RECT 14.515 0.565 14.705 0.755 ;
        RECT 16.495 0.565 16.685 0.755 ;
        RECT 17.515 0.565 17.705 0.755 ;
        RECT 18.535 0.565 18.725 0.755 ;
        RECT 19.555 0.565 19.745 0.755 ;
        RECT 30.145 0.565 30.335 0.755 ;
        RECT 31.165 0.565 31.355 0.755 ;
        RECT 32.185 0.565 32.375 0.755 ;
        RECT 33.205 0.565 33.395 0.755 ;
        RECT 34.225 0.565 34.415 0.755 ;
        RECT 21.535 0.975 21.725 1.165 ;
        RECT 22.555 0.975 22.745 1.165 ;
        RECT 23.575 0.975 23.765 1.165 ;
        RECT 24.595 0.975 24.785 1.165 ;
        RECT 25.615 0.975 25.805 1.165 ;
        RECT 27.375 0.975 27.565 1.165 ;
        RECT 29.135 0.975 29.325 1.165 ;
        RECT 30.655 0.975 30.845 1.165 ;
        RECT 31.675 0.975 31.865 1.165 ;
        RECT 32.695 0.975 32.885 1.165 ;
        RECT 33.715 0.975 33.905 1.165 ;
        RECT 0.865 2.49 1.055 2.68 ;
        RECT 1.885 2.49 2.075 2.68 ;
        RECT 2.905 2.49 3.095 2.68 ;
        RECT 3.925 2.49 4.115 2.68 ;
        RECT 4.945 2.49 5.135 2.68 ;
        RECT 10.945 2.49 11.135 2.68 ;
        RECT 11.965 2.49 12.155 2.68 ;
        RECT 12.985 2.49 13.175 2.68 ;
        RECT 14.005 2.49 14.195 2.68 ;
        RECT 15.025 2.49 15.215 2.68 ;
        RECT 15.505 2.49 15.695 2.68 ;
        RECT 5.905 2.9 6.095 3.09 ;
        RECT 6.925 2.9 7.115 3.09 ;
        RECT 7.945 2.9 8.135 3.09 ;
        RECT 8.965 2.9 9.155 3.09 ;
        RECT 9.985 2.9 10.175 3.09 ;
        RECT 10.465 2.9 10.655 3.09 ;
        RECT 15.985 2.9 16.175 3.09 ;
        RECT 17.005 2.9 17.195 3.09 ;
        RECT 18.025 2.9 18.215 3.09 ;
        RECT 19.045 2.9 19.235 3.09 ;
        RECT 20.065 2.9 20.255 3.09 ;
  END
END mcml_dlat_x2

END LIBRARY
