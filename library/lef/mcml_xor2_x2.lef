VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_xor2_x2
  CLASS BLOCK ;
  FOREIGN mcml_xor2_x2 0 0 ;
  ORIGIN 0 0 ;
  SIZE 34.08 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 34.08 0.22 ;
        RECT 25.79 0.22 25.95 1.34 ;
        RECT 27.55 0.22 27.71 1.34 ;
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
        RECT 0 3.56 34.08 4 ;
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
        RECT 4.935 0.44 5.145 3.34 ;
    END
  END B
  PIN ZN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.44 0.44 5.6 2.44 ;
        RECT 5.415 2.44 5.625 2.73 ;
        RECT 5.44 2.73 5.6 3.34 ;
      LAYER Metal2 ;
        RECT 5.42 2.44 5.62 3.675 ;
    END
  END ZN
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
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 25.695 1.52 26.045 1.78 ;
        RECT 27.455 1.52 27.805 1.78 ;
      LAYER Metal2 ;
        RECT 0 1.55 34.08 1.75 ;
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
      LAYER Metal2 ;
        RECT 0 2.03 34.08 2.23 ;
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
        RECT 6.435 2.44 6.645 2.73 ;
        RECT 7.455 2.44 7.665 2.73 ;
        RECT 8.475 2.44 8.685 2.73 ;
        RECT 9.495 2.44 9.705 2.73 ;
        RECT 10.215 2.44 10.425 2.73 ;
        RECT 11.235 2.44 11.445 2.73 ;
        RECT 12.255 2.44 12.465 2.73 ;
        RECT 13.275 2.44 13.485 2.73 ;
        RECT 14.295 2.44 14.505 2.73 ;
        RECT 6.46 2.73 6.62 3.34 ;
        RECT 7.48 2.73 7.64 3.34 ;
        RECT 8.5 2.73 8.66 3.34 ;
        RECT 9.52 2.73 9.68 3.34 ;
        RECT 10.24 2.73 10.4 3.34 ;
        RECT 11.26 2.73 11.42 3.34 ;
        RECT 12.28 2.73 12.44 3.34 ;
        RECT 13.3 2.73 13.46 3.34 ;
        RECT 14.32 2.73 14.48 3.34 ;
        RECT 1.395 2.85 1.605 3.14 ;
        RECT 2.415 2.85 2.625 3.14 ;
        RECT 3.435 2.85 3.645 3.14 ;
        RECT 4.455 2.85 4.665 3.14 ;
        RECT 15.255 2.85 15.465 3.14 ;
        RECT 16.275 2.85 16.485 3.14 ;
        RECT 17.295 2.85 17.505 3.14 ;
        RECT 18.315 2.85 18.525 3.14 ;
        RECT 19.335 2.85 19.545 3.14 ;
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
        RECT 1.4 2.44 1.6 3.675 ;
        RECT 2.42 2.44 2.62 3.675 ;
        RECT 3.44 2.44 3.64 3.675 ;
        RECT 4.46 2.44 4.66 3.675 ;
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
      LAYER Metal3 ;
        RECT 5.885 0.15 33.745 0.35 ;
        RECT 0.845 0.56 24.625 0.76 ;
        RECT 20.765 0.97 33.235 1.17 ;
        RECT 0.335 2.485 19.585 2.685 ;
        RECT 5.375 2.895 14.545 3.095 ;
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
        RECT 25.775 1.555 25.965 1.745 ;
        RECT 27.535 1.555 27.725 1.745 ;
        RECT 0.895 2.035 1.085 2.225 ;
        RECT 1.915 2.035 2.105 2.225 ;
        RECT 5.935 2.035 6.125 2.225 ;
        RECT 6.955 2.035 7.145 2.225 ;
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
  END
END mcml_xor2_x2

END LIBRARY
