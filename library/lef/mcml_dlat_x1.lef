VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_dlat_x1
  CLASS BLOCK ;
  FOREIGN mcml_dlat_x1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 21.12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 21.12 0.22 ;
        RECT 16.79 0.22 16.95 1.34 ;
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
        RECT 0 3.56 21.12 4 ;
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
        RECT 4 0.44 4.16 2.44 ;
        RECT 3.975 2.44 4.185 2.73 ;
        RECT 4 2.73 4.16 3.34 ;
      LAYER Metal2 ;
        RECT 3.98 2.44 4.18 3.675 ;
    END
  END Q
  PIN DN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.495 0.44 3.705 3.34 ;
    END
  END DN
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.855 0.44 13.065 3.34 ;
    END
  END CK
  PIN CKN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.135 0.44 18.345 3.34 ;
    END
  END CKN
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 16.695 1.52 17.045 1.78 ;
      LAYER Metal2 ;
        RECT 0 1.55 21.12 1.75 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 1.295 2 1.645 2.26 ;
        RECT 4.415 2 4.765 2.26 ;
      LAYER Metal2 ;
        RECT 0 2.03 21.12 2.23 ;
    END
  END RFP
  OBS
      LAYER Metal1 ;
        RECT 1.39 0.44 1.55 0.515 ;
        RECT 1.9 0.44 2.06 2.85 ;
        RECT 2.41 0.44 2.57 0.515 ;
        RECT 2.92 0.44 3.08 2.85 ;
        RECT 4.51 0.44 4.67 0.515 ;
        RECT 5.02 0.44 5.18 2.44 ;
        RECT 5.53 0.44 5.69 0.515 ;
        RECT 6.04 0.44 6.2 2.44 ;
        RECT 6.615 0.44 6.825 3.34 ;
        RECT 7.12 0.44 7.28 2.85 ;
        RECT 7.63 0.44 7.79 0.925 ;
        RECT 8.14 0.44 8.3 2.85 ;
        RECT 8.65 0.44 8.81 0.925 ;
        RECT 9.16 0.44 9.32 2.85 ;
        RECT 9.735 0.44 9.945 3.34 ;
        RECT 10.24 0.44 10.4 2.44 ;
        RECT 10.75 0.44 10.91 0.925 ;
        RECT 11.26 0.44 11.42 2.44 ;
        RECT 11.77 0.44 11.93 0.925 ;
        RECT 12.28 0.44 12.44 2.44 ;
        RECT 13.36 0.44 13.52 0.515 ;
        RECT 13.87 0.44 14.03 0.515 ;
        RECT 14.38 0.44 14.54 0.515 ;
        RECT 14.89 0.44 15.05 0.515 ;
        RECT 15.4 0.44 15.56 0.515 ;
        RECT 15.91 0.44 16.07 0.515 ;
        RECT 17.67 0.44 17.83 0.515 ;
        RECT 18.64 0.44 18.8 0.925 ;
        RECT 19.15 0.44 19.31 0.515 ;
        RECT 19.66 0.44 19.82 0.925 ;
        RECT 20.17 0.44 20.33 0.515 ;
        RECT 20.68 0.44 20.84 0.925 ;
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
        RECT 19.125 0.515 19.335 0.805 ;
        RECT 20.145 0.515 20.355 0.805 ;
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
        RECT 19.15 0.805 19.31 1.34 ;
        RECT 20.17 0.805 20.33 1.34 ;
        RECT 7.605 0.925 7.815 1.215 ;
        RECT 8.625 0.925 8.835 1.215 ;
        RECT 10.725 0.925 10.935 1.215 ;
        RECT 11.745 0.925 11.955 1.215 ;
        RECT 18.615 0.925 18.825 1.215 ;
        RECT 19.635 0.925 19.845 1.215 ;
        RECT 20.655 0.925 20.865 1.215 ;
        RECT 7.63 1.215 7.79 1.34 ;
        RECT 8.65 1.215 8.81 1.34 ;
        RECT 10.75 1.215 10.91 1.34 ;
        RECT 11.77 1.215 11.93 1.34 ;
        RECT 18.64 1.215 18.8 1.34 ;
        RECT 19.66 1.215 19.82 1.34 ;
        RECT 20.68 1.215 20.84 1.34 ;
        RECT 4.995 2.44 5.205 2.73 ;
        RECT 6.015 2.44 6.225 2.73 ;
        RECT 10.215 2.44 10.425 2.73 ;
        RECT 11.235 2.44 11.445 2.73 ;
        RECT 12.255 2.44 12.465 2.73 ;
        RECT 5.02 2.73 5.18 3.34 ;
        RECT 6.04 2.73 6.2 3.34 ;
        RECT 10.24 2.73 10.4 3.34 ;
        RECT 11.26 2.73 11.42 3.34 ;
        RECT 12.28 2.73 12.44 3.34 ;
        RECT 1.875 2.85 2.085 3.14 ;
        RECT 2.895 2.85 3.105 3.14 ;
        RECT 7.095 2.85 7.305 3.14 ;
        RECT 8.115 2.85 8.325 3.14 ;
        RECT 9.135 2.85 9.345 3.14 ;
        RECT 1.9 3.14 2.06 3.34 ;
        RECT 2.92 3.14 3.08 3.34 ;
        RECT 7.12 3.14 7.28 3.34 ;
        RECT 8.14 3.14 8.3 3.34 ;
        RECT 9.16 3.14 9.32 3.34 ;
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
        RECT 18.62 0.105 18.82 1.34 ;
        RECT 19.13 0.105 19.33 1.34 ;
        RECT 19.64 0.105 19.84 1.34 ;
        RECT 20.15 0.105 20.35 1.34 ;
        RECT 20.66 0.105 20.86 1.34 ;
        RECT 1.88 2.44 2.08 3.675 ;
        RECT 2.9 2.44 3.1 3.675 ;
        RECT 5 2.44 5.2 3.675 ;
        RECT 6.02 2.44 6.22 3.675 ;
        RECT 6.62 2.44 6.82 3.675 ;
        RECT 7.1 2.44 7.3 3.675 ;
        RECT 8.12 2.44 8.32 3.675 ;
        RECT 9.14 2.44 9.34 3.675 ;
        RECT 9.74 2.44 9.94 3.675 ;
        RECT 10.22 2.44 10.42 3.675 ;
        RECT 11.24 2.44 11.44 3.675 ;
        RECT 12.26 2.44 12.46 3.675 ;
      LAYER Metal3 ;
        RECT 1.325 0.15 15.625 0.35 ;
        RECT 7.565 0.56 20.905 0.76 ;
        RECT 13.805 0.97 20.395 1.17 ;
        RECT 0.815 2.485 9.985 2.685 ;
        RECT 3.935 2.895 12.505 3.095 ;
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
        RECT 19.135 0.565 19.325 0.755 ;
        RECT 20.155 0.565 20.345 0.755 ;
        RECT 7.615 0.975 7.805 1.165 ;
        RECT 8.635 0.975 8.825 1.165 ;
        RECT 10.735 0.975 10.925 1.165 ;
        RECT 11.755 0.975 11.945 1.165 ;
        RECT 18.625 0.975 18.815 1.165 ;
        RECT 19.645 0.975 19.835 1.165 ;
        RECT 20.665 0.975 20.855 1.165 ;
        RECT 16.775 1.555 16.965 1.745 ;
        RECT 1.375 2.035 1.565 2.225 ;
        RECT 4.495 2.035 4.685 2.225 ;
        RECT 3.985 2.49 4.175 2.68 ;
        RECT 5.005 2.49 5.195 2.68 ;
        RECT 6.025 2.49 6.215 2.68 ;
        RECT 6.625 2.49 6.815 2.68 ;
        RECT 10.225 2.49 10.415 2.68 ;
        RECT 11.245 2.49 11.435 2.68 ;
        RECT 12.265 2.49 12.455 2.68 ;
        RECT 0.865 2.9 1.055 3.09 ;
        RECT 1.885 2.9 2.075 3.09 ;
        RECT 2.905 2.9 3.095 3.09 ;
        RECT 7.105 2.9 7.295 3.09 ;
        RECT 8.125 2.9 8.315 3.09 ;
        RECT 9.145 2.9 9.335 3.09 ;
        RECT 9.745 2.9 9.935 3.09 ;
      LAYER Via2 ;
        RECT 1.375 0.155 1.565 0.345 ;
        RECT 2.395 0.155 2.585 0.345 ;
        RECT 4.495 0.155 4.685 0.345 ;
        RECT 5.515 0.155 5.705 0.345 ;
        RECT 13.345 0.155 13.535 0.345 ;
        RECT 14.365 0.155 14.555 0.345 ;
        RECT 15.385 0.155 15.575 0.345 ;
        RECT 7.615 0.565 7.805 0.755 ;
        RECT 8.635 0.565 8.825 0.755 ;
        RECT 10.735 0.565 10.925 0.755 ;
        RECT 11.755 0.565 11.945 0.755 ;
        RECT 18.625 0.565 18.815 0.755 ;
        RECT 19.645 0.565 19.835 0.755 ;
        RECT 20.665 0.565 20.855 0.755 ;
        RECT 13.855 0.975 14.045 1.165 ;
        RECT 14.875 0.975 15.065 1.165 ;
        RECT 15.895 0.975 16.085 1.165 ;
        RECT 17.655 0.975 17.845 1.165 ;
        RECT 19.135 0.975 19.325 1.165 ;
        RECT 20.155 0.975 20.345 1.165 ;
        RECT 0.865 2.49 1.055 2.68 ;
        RECT 1.885 2.49 2.075 2.68 ;
        RECT 2.905 2.49 3.095 2.68 ;
        RECT 7.105 2.49 7.295 2.68 ;
        RECT 8.125 2.49 8.315 2.68 ;
        RECT 9.145 2.49 9.335 2.68 ;
        RECT 9.745 2.49 9.935 2.68 ;
        RECT 3.985 2.9 4.175 3.09 ;
        RECT 5.005 2.9 5.195 3.09 ;
        RECT 6.025 2.9 6.215 3.09 ;
        RECT 6.625 2.9 6.815 3.09 ;
        RECT 10.225 2.9 10.415 3.09 ;
        RECT 11.245 2.9 11.435 3.09 ;
        RECT 12.265 2.9 12.455 3.09 ;
  END
END mcml_dlat_x1

END LIBRARY
