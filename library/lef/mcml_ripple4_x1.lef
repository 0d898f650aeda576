VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_ripple4_x1
  CLASS BLOCK ;
  FOREIGN mcml_ripple4_x1 0 0 ;
  ORIGIN 0 0 ;
  SIZE 92.16 BY 18.9 ;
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
        RECT 0.62 15.22 0.82 18.9 ;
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
        RECT 1.82 11.44 2.02 18.685 ;
        RECT 1.775 18.685 2.065 18.885 ;
        RECT 1.82 18.885 2.02 18.9 ;
    END
  END VDD
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 3.02 0 3.22 18.9 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal3 ;
        RECT 4.22 0 4.42 18.9 ;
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
        RECT 88.46 18.18 88.66 18.425 ;
        RECT 88.415 18.425 88.705 18.625 ;
        RECT 88.46 18.625 88.66 18.9 ;
    END
  END Q
  PIN QN
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 89.135 18.015 89.425 18.215 ;
        RECT 89.18 18.215 89.38 18.425 ;
        RECT 89.135 18.425 89.425 18.625 ;
        RECT 89.18 18.625 89.38 18.9 ;
    END
  END QN
  OBS
      LAYER Metal1 ;
        RECT 0 0 92.16 18.9 ;
      LAYER Metal2 ;
        RECT 0 0 92.16 18.9 ;
      LAYER Metal3 ;
        RECT 0 0 0.365 15.43 ;
        RECT 1.075 0 1.61 3.47 ;
        RECT 2.23 0 2.81 3.47 ;
        RECT 3.43 0 4.01 18.9 ;
        RECT 4.63 0 92.16 18.9 ;
        RECT 0.365 0.425 0.41 7.25 ;
        RECT 1.03 0.425 1.075 7.25 ;
        RECT 1.075 3.47 1.565 11.65 ;
        RECT 2.275 3.47 2.81 18.9 ;
        RECT 1.565 4.09 1.61 11.03 ;
        RECT 2.23 4.09 2.275 11.03 ;
        RECT 0.365 7.87 0.41 14.81 ;
        RECT 1.03 7.87 1.075 14.81 ;
        RECT 1.075 11.65 1.61 15.43 ;
        RECT 2.23 11.65 2.275 18.475 ;
        RECT 0 15.43 0.41 18.9 ;
        RECT 1.03 15.43 1.61 18.475 ;
        RECT 1.03 18.475 1.565 18.9 ;
      LAYER Metal4 ;
        RECT 0.595 0 0.605 2.2 ;
        RECT 1.315 0 1.325 2.2 ;
        RECT 2.035 0 2.045 1.79 ;
        RECT 2.755 0 88.205 1.79 ;
        RECT 88.915 0 88.925 2.2 ;
        RECT 89.635 0 89.645 0.97 ;
        RECT 90.355 0 90.365 1.38 ;
        RECT 91.075 0 92.16 18.9 ;
        RECT 0 0.97 0.595 2.2 ;
        RECT 89.635 0.97 90.355 1.38 ;
        RECT 89.635 1.38 91.075 18.835 ;
        RECT 2.035 1.79 88.205 2.2 ;
        RECT 0 2.2 1.37 2.275 ;
        RECT 1.99 2.2 88.25 2.275 ;
        RECT 88.87 2.2 88.97 2.275 ;
        RECT 89.59 2.2 89.635 2.275 ;
        RECT 0 2.275 1.325 2.895 ;
        RECT 2.035 2.275 88.205 2.895 ;
        RECT 88.915 2.275 88.925 3.715 ;
        RECT 0 2.895 88.205 16.91 ;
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
        RECT 0 16.91 88.915 17.32 ;
        RECT 0 17.32 89.635 17.805 ;
        RECT 0 17.805 88.87 17.97 ;
        RECT 88.87 17.805 88.925 18.215 ;
        RECT 0 17.97 88.25 18.215 ;
        RECT 0 18.215 88.205 18.835 ;
        RECT 88.915 18.215 88.925 18.835 ;
        RECT 0 18.835 88.25 18.9 ;
        RECT 88.87 18.835 88.97 18.9 ;
        RECT 89.59 18.835 91.075 18.9 ;
      LAYER Metal5 ;
        RECT 0 0 92.16 18.9 ;
  END
END mcml_ripple4_x1

END LIBRARY
