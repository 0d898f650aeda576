VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO mcml_replica
  CLASS BLOCK ;
  FOREIGN mcml_replica 0 0 ;
  ORIGIN 0 0 ;
  SIZE 105.12 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 105.12 0.22 ;
        RECT 75.2 0.22 75.36 1.34 ;
        RECT 80 0.22 80.16 1.34 ;
        RECT 85.76 0.22 85.92 1.34 ;
        RECT 87.28 0.22 87.44 1.34 ;
        RECT 89.04 0.22 89.2 1.34 ;
        RECT 90.62 0.22 90.78 1.34 ;
    END
  END VSS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 72.135 0.44 72.345 3.56 ;
        RECT 84.375 0.44 84.585 3.56 ;
        RECT 47.92 0.81 48.08 3.56 ;
        RECT 0.4 2.44 0.56 3.56 ;
        RECT 12.28 2.44 12.44 3.56 ;
        RECT 24.16 2.44 24.32 3.56 ;
        RECT 36.04 2.44 36.2 3.56 ;
        RECT 59.8 2.44 59.96 3.56 ;
        RECT 71.68 2.44 71.84 3.56 ;
        RECT 83.47 2.44 83.63 3.56 ;
        RECT 92.24 2.44 92.4 3.56 ;
        RECT 94 2.44 94.16 3.56 ;
        RECT 96.8 2.44 96.96 3.56 ;
        RECT 99.2 2.44 99.36 3.56 ;
        RECT 102.08 2.44 102.24 3.56 ;
        RECT 103.84 2.44 104 3.56 ;
        RECT 0 3.56 105.12 4 ;
    END
  END VDD
  PIN RFN
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 88.16 0.44 88.32 1.505 ;
        RECT 88.135 1.505 88.345 1.795 ;
        RECT 75.105 1.52 75.455 1.78 ;
        RECT 79.905 1.52 80.255 1.78 ;
        RECT 85.665 1.52 86.015 1.78 ;
        RECT 87.185 1.52 87.535 1.78 ;
        RECT 88.945 1.52 89.295 1.78 ;
        RECT 90.525 1.52 90.875 1.78 ;
      LAYER Metal2 ;
        RECT 0 1.55 105.12 1.75 ;
    END
  END RFN
  PIN RFP
    DIRECTION INPUT ;
    USE ANALOG ;
    PORT
      LAYER Metal1 ;
        RECT 89.68 0.44 89.84 1.985 ;
        RECT 89.655 1.985 89.865 2.275 ;
        RECT 101.175 1.985 101.385 2.275 ;
        RECT 102.935 1.985 103.145 2.275 ;
        RECT 104.695 1.985 104.905 2.275 ;
        RECT 0.305 2 0.655 2.26 ;
        RECT 12.185 2 12.535 2.26 ;
        RECT 24.065 2 24.415 2.26 ;
        RECT 35.945 2 36.295 2.26 ;
        RECT 59.705 2 60.055 2.26 ;
        RECT 71.585 2 71.935 2.26 ;
        RECT 83.375 2 83.725 2.26 ;
        RECT 101.2 2.275 101.36 3.34 ;
        RECT 102.96 2.275 103.12 3.34 ;
        RECT 104.72 2.275 104.88 3.34 ;
      LAYER Metal2 ;
        RECT 0 2.03 105.12 2.23 ;
    END
  END RFP
  OBS
      LAYER Metal1 ;
        RECT 66.08 0.44 66.24 0.515 ;
        RECT 72.64 0.44 72.8 0.515 ;
        RECT 73.15 0.44 73.31 0.925 ;
        RECT 73.66 0.44 73.82 0.515 ;
        RECT 74.32 0.44 74.48 0.925 ;
        RECT 76.08 0.44 76.24 0.925 ;
        RECT 76.695 0.44 76.905 3.34 ;
        RECT 77.2 0.44 77.36 0.925 ;
        RECT 78.58 0.44 78.74 0.515 ;
        RECT 79.12 0.44 79.28 0.515 ;
        RECT 80.56 0.44 80.72 0.515 ;
        RECT 81.94 0.44 82.1 0.515 ;
        RECT 82.455 0.44 82.665 3.34 ;
        RECT 82.96 0.44 83.12 2.85 ;
        RECT 83.47 0.44 83.63 0.515 ;
        RECT 83.98 0.44 84.14 2.85 ;
        RECT 84.88 0.44 85.04 0.515 ;
        RECT 86.64 0.44 86.8 0.515 ;
        RECT 95.415 0.44 95.625 3.34 ;
        RECT 100.695 0.44 100.905 3.34 ;
        RECT 66.055 0.515 66.265 0.805 ;
        RECT 72.615 0.515 72.825 0.805 ;
        RECT 73.635 0.515 73.845 0.805 ;
        RECT 78.555 0.515 78.765 0.805 ;
        RECT 79.095 0.515 79.305 0.805 ;
        RECT 80.535 0.515 80.745 0.805 ;
        RECT 81.915 0.515 82.125 0.805 ;
        RECT 83.445 0.515 83.655 0.805 ;
        RECT 84.855 0.515 85.065 0.805 ;
        RECT 86.615 0.515 86.825 0.805 ;
        RECT 66.08 0.805 66.24 1.34 ;
        RECT 72.64 0.805 72.8 1.34 ;
        RECT 73.66 0.805 73.82 1.34 ;
        RECT 78.58 0.805 78.74 1.34 ;
        RECT 79.12 0.805 79.28 1.34 ;
        RECT 80.56 0.805 80.72 1.34 ;
        RECT 81.94 0.805 82.1 1.34 ;
        RECT 83.47 0.805 83.63 1.34 ;
        RECT 84.88 0.805 85.04 1.34 ;
        RECT 86.64 0.805 86.8 1.34 ;
        RECT 73.125 0.925 73.335 1.215 ;
        RECT 74.295 0.925 74.505 1.215 ;
        RECT 76.055 0.925 76.265 1.215 ;
        RECT 77.175 0.925 77.385 1.215 ;
        RECT 73.15 1.215 73.31 1.34 ;
        RECT 74.32 1.215 74.48 1.34 ;
        RECT 76.08 1.215 76.24 1.34 ;
        RECT 77.2 1.215 77.36 1.34 ;
        RECT 91.335 2.44 91.545 2.73 ;
        RECT 93.095 2.44 93.305 2.73 ;
        RECT 94.855 2.44 95.065 2.73 ;
        RECT 95.92 2.44 96.08 2.85 ;
        RECT 97.68 2.44 97.84 2.85 ;
        RECT 98.32 2.44 98.48 2.85 ;
        RECT 100.08 2.44 100.24 2.85 ;
        RECT 91.36 2.73 91.52 3.34 ;
        RECT 93.12 2.73 93.28 3.34 ;
        RECT 94.88 2.73 95.04 3.34 ;
        RECT 82.935 2.85 83.145 3.14 ;
        RECT 83.955 2.85 84.165 3.14 ;
        RECT 95.895 2.85 96.105 3.14 ;
        RECT 97.655 2.85 97.865 3.14 ;
        RECT 98.295 2.85 98.505 3.14 ;
        RECT 100.055 2.85 100.265 3.14 ;
        RECT 82.96 3.14 83.12 3.34 ;
        RECT 83.98 3.14 84.14 3.34 ;
        RECT 95.92 3.14 96.08 3.34 ;
        RECT 97.68 3.14 97.84 3.34 ;
        RECT 98.32 3.14 98.48 3.34 ;
        RECT 100.08 3.14 100.24 3.34 ;
      LAYER Metal2 ;
        RECT 66.06 0.105 66.26 1.34 ;
        RECT 72.62 0.105 72.82 1.34 ;
        RECT 73.13 0.105 73.33 1.34 ;
        RECT 73.64 0.105 73.84 1.34 ;
        RECT 74.3 0.105 74.5 1.34 ;
        RECT 76.06 0.105 76.26 1.34 ;
        RECT 76.7 0.105 76.9 1.34 ;
        RECT 77.18 0.105 77.38 1.34 ;
        RECT 78.56 0.105 78.76 1.34 ;
        RECT 79.1 0.105 79.3 1.34 ;
        RECT 80.54 0.105 80.74 1.34 ;
        RECT 81.92 0.105 82.12 1.34 ;
        RECT 83.45 0.105 83.65 1.34 ;
        RECT 84.86 0.105 85.06 1.34 ;
        RECT 86.62 0.105 86.82 1.34 ;
        RECT 95.42 0.105 95.62 1.34 ;
        RECT 100.7 0.105 100.9 1.34 ;
        RECT 82.46 2.44 82.66 3.675 ;
        RECT 82.94 2.44 83.14 3.675 ;
        RECT 83.96 2.44 84.16 3.675 ;
        RECT 91.34 2.44 91.54 3.675 ;
        RECT 93.1 2.44 93.3 3.675 ;
        RECT 94.86 2.44 95.06 3.675 ;
        RECT 95.42 2.44 95.62 3.675 ;
        RECT 95.9 2.44 96.1 3.675 ;
        RECT 97.66 2.44 97.86 3.675 ;
        RECT 98.3 2.44 98.5 3.675 ;
        RECT 100.06 2.44 100.26 3.675 ;
        RECT 100.7 2.44 100.9 3.675 ;
      LAYER Metal3 ;
        RECT 66.015 0.15 76.945 0.35 ;
        RECT 78.515 0.15 80.785 0.35 ;
        RECT 81.875 0.15 100.945 0.35 ;
        RECT 73.085 0.56 76.305 0.76 ;
        RECT 77.135 0.56 95.665 0.76 ;
        RECT 83.405 0.97 86.865 1.17 ;
        RECT 82.415 2.485 84.205 2.685 ;
        RECT 95.855 2.485 100.945 2.685 ;
        RECT 91.295 2.895 95.665 3.095 ;
      LAYER Via1 ;
        RECT 66.065 0.565 66.255 0.755 ;
        RECT 72.625 0.565 72.815 0.755 ;
        RECT 73.645 0.565 73.835 0.755 ;
        RECT 76.705 0.565 76.895 0.755 ;
        RECT 78.565 0.565 78.755 0.755 ;
        RECT 79.105 0.565 79.295 0.755 ;
        RECT 80.545 0.565 80.735 0.755 ;
        RECT 81.925 0.565 82.115 0.755 ;
        RECT 83.455 0.565 83.645 0.755 ;
        RECT 84.865 0.565 85.055 0.755 ;
        RECT 86.625 0.565 86.815 0.755 ;
        RECT 100.705 0.565 100.895 0.755 ;
        RECT 73.135 0.975 73.325 1.165 ;
        RECT 74.305 0.975 74.495 1.165 ;
        RECT 76.065 0.975 76.255 1.165 ;
        RECT 77.185 0.975 77.375 1.165 ;
        RECT 95.425 0.975 95.615 1.165 ;
        RECT 75.185 1.555 75.375 1.745 ;
        RECT 79.985 1.555 80.175 1.745 ;
        RECT 85.745 1.555 85.935 1.745 ;
        RECT 87.265 1.555 87.455 1.745 ;
        RECT 88.145 1.555 88.335 1.745 ;
        RECT 89.025 1.555 89.215 1.745 ;
        RECT 90.605 1.555 90.795 1.745 ;
        RECT 0.385 2.035 0.575 2.225 ;
        RECT 12.265 2.035 12.455 2.225 ;
        RECT 24.145 2.035 24.335 2.225 ;
        RECT 36.025 2.035 36.215 2.225 ;
        RECT 59.785 2.035 59.975 2.225 ;
        RECT 71.665 2.035 71.855 2.225 ;
        RECT 83.455 2.035 83.645 2.225 ;
        RECT 89.665 2.035 89.855 2.225 ;
        RECT 101.185 2.035 101.375 2.225 ;
        RECT 102.945 2.035 103.135 2.225 ;
        RECT 104.705 2.035 104.895 2.225 ;
        RECT 91.345 2.49 91.535 2.68 ;
        RECT 93.105 2.49 93.295 2.68 ;
        RECT 94.865 2.49 95.055 2.68 ;
        RECT 95.425 2.49 95.615 2.68 ;
        RECT 82.465 2.9 82.655 3.09 ;
        RECT 82.945 2.9 83.135 3.09 ;
        RECT 83.965 2.9 84.155 3.09 ;
        RECT 95.905 2.9 96.095 3.09 ;
        RECT 97.665 2.9 97.855 3.09 ;
        RECT 98.305 2.9 98.495 3.09 ;
        RECT 100.065 2.9 100.255 3.09 ;
        RECT 100.705 2.9 100.895 3.09 ;
      LAYER Via2 ;
        RECT 66.065 0.155 66.255 0.345 ;
        RECT 72.625 0.155 72.815 0.345 ;
        RECT 73.645 0.155 73.835 0.345 ;
        RECT 76.705 0.155 76.895 0.345 ;
        RECT 78.565 0.155 78.755 0.345 ;
        RECT 79.105 0.155 79.295 0.345 ;
        RECT 80.545 0.155 80.735 0.345 ;
        RECT 81.925 0.155 82.115 0.345 ;
        RECT 100.705 0.155 100.895 0.345 ;
        RECT 73.135 0.565 73.325 0.755 ;
        RECT 74.305 0.565 74.495 0.755 ;
        RECT 76.065 0.565 76.255 0.755 ;
        RECT 77.185 0.565 77.375 0.755 ;
        RECT 95.425 0.565 95.615 0.755 ;
        RECT 83.455 0.975 83.645 1.165 ;
        RECT 84.865 0.975 85.055 1.165 ;
        RECT 86.625 0.975 86.815 1.165 ;
        RECT 82.465 2.49 82.655 2.68 ;
        RECT 82.945 2.49 83.135 2.68 ;
        RECT 83.965 2.49 84.155 2.68 ;
        RECT 95.905 2.49 96.095 2.68 ;
        RECT 97.665 2.49 97.855 2.68 ;
        RECT 98.305 2.49 98.495 2.68 ;
        RECT 100.065 2.49 100.255 2.68 ;
        RECT 100.705 2.49 100.895 2.68 ;
        RECT 91.345 2.9 91.535 3.09 ;
        RECT 93.105 2.9 93.295 3.09 ;
        RECT 94.865 2.9 95.055 3.09 ;
        RECT 95.425 2.9 95.615 3.09 ;
  END
END mcml_replica

END LIBRARY
