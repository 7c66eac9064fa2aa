# Written by dustack-gen from the cell's schematic and the row template
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO and2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN and2_x1 0 0 ;
  SIZE 15.84 BY 9.66 ;
  SYMMETRY X Y ;
  SITE dustack_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.695 3.255 9.985 3.465 ;
        RECT 9.84 3.255 10.32 3.465 ;
        RECT 10.175 3.255 10.465 3.465 ;
        RECT 10.32 3.255 10.8 3.465 ;
        RECT 10.655 3.255 10.945 3.465 ;
        RECT 10.8 3.255 11.28 3.465 ;
        RECT 11.135 3.255 11.425 3.465 ;
        RECT 11.28 3.255 11.76 3.465 ;
        RECT 11.615 3.255 11.905 3.465 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 3.255 1.345 3.465 ;
        RECT 1.2 3.255 1.68 3.465 ;
        RECT 1.535 3.255 1.825 3.465 ;
        RECT 1.68 3.255 2.16 3.465 ;
        RECT 2.015 3.255 2.305 3.465 ;
        RECT 2.16 3.255 2.64 3.465 ;
        RECT 2.495 3.255 2.785 3.465 ;
        RECT 2.64 3.255 3.12 3.465 ;
        RECT 2.975 3.255 3.265 3.465 ;
    END
  END A_N
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.575 3.255 12.865 3.465 ;
        RECT 12.72 3.255 13.2 3.465 ;
        RECT 13.055 3.255 13.345 3.465 ;
        RECT 13.2 3.255 13.68 3.465 ;
        RECT 13.535 3.255 13.825 3.465 ;
        RECT 13.68 3.255 14.16 3.465 ;
        RECT 14.015 3.255 14.305 3.465 ;
        RECT 14.16 3.255 14.64 3.465 ;
        RECT 14.495 3.255 14.785 3.465 ;
    END
  END B
  PIN B_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.935 4.095 4.225 4.305 ;
        RECT 4.08 4.095 4.56 4.305 ;
        RECT 4.415 4.095 4.705 4.305 ;
        RECT 4.56 4.095 5.04 4.305 ;
        RECT 4.895 4.095 5.185 4.305 ;
        RECT 5.04 4.095 5.52 4.305 ;
        RECT 5.375 4.095 5.665 4.305 ;
        RECT 5.52 4.095 6 4.305 ;
        RECT 5.855 4.095 6.145 4.305 ;
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 6.72 0.825 6.965 ;
        RECT 0.575 3.675 0.865 3.885 ;
        RECT 0.72 3.675 1.2 3.885 ;
        RECT 0.615 3.78 0.825 4.2 ;
        RECT 0.575 4.095 0.865 4.305 ;
        RECT 0.575 6.615 0.865 6.825 ;
        RECT 1.055 3.675 1.345 3.885 ;
        RECT 1.2 3.675 1.68 3.885 ;
        RECT 1.535 0.735 1.825 0.945 ;
        RECT 1.575 0.84 1.785 1.26 ;
        RECT 1.535 1.155 1.825 1.365 ;
        RECT 1.575 1.26 1.785 1.68 ;
        RECT 1.535 1.575 1.825 1.785 ;
        RECT 1.575 1.68 1.785 2.1 ;
        RECT 1.535 1.995 1.825 2.205 ;
        RECT 1.535 3.675 1.825 3.885 ;
        RECT 1.68 3.675 2.16 3.885 ;
        RECT 2.015 3.675 2.305 3.885 ;
        RECT 2.16 3.675 2.64 3.885 ;
        RECT 2.495 3.675 2.785 3.885 ;
        RECT 2.64 3.675 3.12 3.885 ;
        RECT 2.975 3.675 3.265 3.885 ;
        RECT 3.12 3.675 3.6 3.885 ;
        RECT 2.975 6.615 3.265 6.825 ;
        RECT 3.015 6.72 3.225 7.14 ;
        RECT 2.975 7.035 3.265 7.245 ;
        RECT 3.015 7.14 3.225 7.56 ;
        RECT 2.975 7.455 3.265 7.665 ;
        RECT 3.015 7.56 3.225 7.98 ;
        RECT 2.975 7.875 3.265 8.085 ;
        RECT 3.015 7.98 3.225 8.4 ;
        RECT 2.975 8.295 3.265 8.505 ;
        RECT 3.455 0.735 3.745 0.945 ;
        RECT 3.495 0.84 3.705 1.26 ;
        RECT 3.455 1.155 3.745 1.365 ;
        RECT 3.495 1.26 3.705 1.68 ;
        RECT 3.455 1.575 3.745 1.785 ;
        RECT 3.495 1.68 3.705 2.1 ;
        RECT 3.455 1.995 3.745 2.205 ;
        RECT 3.455 3.255 3.745 3.465 ;
        RECT 3.495 3.36 3.705 3.78 ;
        RECT 3.455 3.675 3.745 3.885 ;
        RECT 3.6 3.675 4.08 3.885 ;
        RECT 3.935 3.675 4.225 3.885 ;
        RECT 4.08 3.675 4.56 3.885 ;
        RECT 4.415 3.675 4.705 3.885 ;
        RECT 4.56 3.675 5.04 3.885 ;
        RECT 4.895 3.675 5.185 3.885 ;
        RECT 5.04 3.675 5.52 3.885 ;
        RECT 5.375 0.735 5.665 0.945 ;
        RECT 5.415 0.84 5.625 1.26 ;
        RECT 5.375 1.155 5.665 1.365 ;
        RECT 5.415 1.26 5.625 1.68 ;
        RECT 5.375 1.575 5.665 1.785 ;
        RECT 5.415 1.68 5.625 2.1 ;
        RECT 5.375 1.995 5.665 2.205 ;
        RECT 5.375 3.675 5.665 3.885 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.255 6.72 9.465 6.965 ;
        RECT 6.335 4.095 6.625 4.305 ;
        RECT 6.48 4.095 6.96 4.305 ;
        RECT 6.335 6.615 6.625 6.825 ;
        RECT 6.375 6.72 6.585 7.14 ;
        RECT 6.335 7.035 6.625 7.245 ;
        RECT 6.375 7.14 6.585 7.56 ;
        RECT 6.335 7.455 6.625 7.665 ;
        RECT 6.375 7.56 6.585 7.98 ;
        RECT 6.335 7.875 6.625 8.085 ;
        RECT 6.375 7.98 6.585 8.4 ;
        RECT 6.335 8.295 6.625 8.505 ;
        RECT 6.815 4.095 7.105 4.305 ;
        RECT 6.96 4.095 7.44 4.305 ;
        RECT 7.295 3.675 7.585 3.885 ;
        RECT 7.44 3.675 7.92 3.885 ;
        RECT 7.335 3.78 7.545 4.2 ;
        RECT 7.295 4.095 7.585 4.305 ;
        RECT 7.775 3.675 8.065 3.885 ;
        RECT 7.92 3.675 8.4 3.885 ;
        RECT 8.255 3.255 8.545 3.465 ;
        RECT 8.4 3.255 8.88 3.465 ;
        RECT 8.295 3.36 8.505 3.78 ;
        RECT 8.255 3.675 8.545 3.885 ;
        RECT 8.735 3.255 9.025 3.465 ;
        RECT 8.88 3.255 9.36 3.465 ;
        RECT 9.215 0.735 9.505 0.945 ;
        RECT 9.255 0.84 9.465 1.26 ;
        RECT 9.215 1.155 9.505 1.365 ;
        RECT 9.255 1.26 9.465 1.68 ;
        RECT 9.215 1.575 9.505 1.785 ;
        RECT 9.255 1.68 9.465 2.1 ;
        RECT 9.215 1.995 9.505 2.205 ;
        RECT 9.215 3.255 9.505 3.465 ;
        RECT 9.255 3.36 9.465 3.78 ;
        RECT 9.215 3.675 9.505 3.885 ;
        RECT 9.36 3.675 9.84 3.885 ;
        RECT 9.215 6.615 9.505 6.825 ;
        RECT 9.695 3.675 9.985 3.885 ;
        RECT 9.84 3.675 10.32 3.885 ;
        RECT 10.175 3.675 10.465 3.885 ;
        RECT 10.32 3.675 10.8 3.885 ;
        RECT 10.655 3.675 10.945 3.885 ;
        RECT 10.8 3.675 11.28 3.885 ;
        RECT 11.135 0.735 11.425 0.945 ;
        RECT 11.175 0.84 11.385 1.26 ;
        RECT 11.135 1.155 11.425 1.365 ;
        RECT 11.175 1.26 11.385 1.68 ;
        RECT 11.135 1.575 11.425 1.785 ;
        RECT 11.175 1.68 11.385 2.1 ;
        RECT 11.135 1.995 11.425 2.205 ;
        RECT 11.135 3.675 11.425 3.885 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 9.16 15.84 10.16 ;
        RECT 4.415 6.615 4.705 6.825 ;
        RECT 4.455 6.72 4.665 7.14 ;
        RECT 4.415 7.035 4.705 7.245 ;
        RECT 4.455 7.14 4.665 7.56 ;
        RECT 4.415 7.455 4.705 7.665 ;
        RECT 4.455 7.56 4.665 7.98 ;
        RECT 4.415 7.875 4.705 8.085 ;
        RECT 4.455 7.98 4.665 8.4 ;
        RECT 4.415 8.295 4.705 8.505 ;
        RECT 4.455 8.4 4.665 8.82 ;
        RECT 4.415 8.715 4.705 8.925 ;
        RECT 4.455 8.82 4.665 9.24 ;
        RECT 4.415 9.135 4.705 9.345 ;
        RECT 4.455 9.24 4.665 9.66 ;
        RECT 7.775 6.615 8.065 6.825 ;
        RECT 7.815 6.72 8.025 7.14 ;
        RECT 7.775 7.035 8.065 7.245 ;
        RECT 7.815 7.14 8.025 7.56 ;
        RECT 7.775 7.455 8.065 7.665 ;
        RECT 7.815 7.56 8.025 7.98 ;
        RECT 7.775 7.875 8.065 8.085 ;
        RECT 7.815 7.98 8.025 8.4 ;
        RECT 7.775 8.295 8.065 8.505 ;
        RECT 7.815 8.4 8.025 8.82 ;
        RECT 7.775 8.715 8.065 8.925 ;
        RECT 7.815 8.82 8.025 9.24 ;
        RECT 7.775 9.135 8.065 9.345 ;
        RECT 7.815 9.24 8.025 9.66 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.5 15.84 0.5 ;
        RECT 0 4.935 15.84 5.145 ;
        RECT 2.055 6.72 2.265 6.965 ;
        RECT 10.695 6.72 10.905 6.965 ;
        RECT 1.095 5.04 1.305 5.46 ;
        RECT 1.055 5.355 1.345 5.565 ;
        RECT 2.055 5.04 2.265 5.46 ;
        RECT 2.015 5.355 2.305 5.565 ;
        RECT 2.015 6.615 2.305 6.825 ;
        RECT 8.295 0 8.505 0.42 ;
        RECT 8.255 0.315 8.545 0.525 ;
        RECT 8.295 0.42 8.505 0.84 ;
        RECT 8.255 0.735 8.545 0.945 ;
        RECT 8.295 0.84 8.505 1.26 ;
        RECT 8.255 1.155 8.545 1.365 ;
        RECT 8.295 1.26 8.505 1.68 ;
        RECT 8.255 1.575 8.545 1.785 ;
        RECT 8.295 1.68 8.505 2.1 ;
        RECT 8.255 1.995 8.545 2.205 ;
        RECT 9.735 5.04 9.945 5.46 ;
        RECT 9.695 5.355 9.985 5.565 ;
        RECT 10.695 5.04 10.905 5.46 ;
        RECT 10.655 5.355 10.945 5.565 ;
        RECT 10.655 6.615 10.945 6.825 ;
    END
  END VSS
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 2.415 15.84 2.625 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.775 15.84 5.985 ;
    END
  END VBP
  OBS
    LAYER Metal1 ;
      RECT 0.095 3.255 0.385 3.465 ;
      RECT 0.24 3.255 0.72 3.465 ;
      RECT 0.135 3.36 0.345 3.78 ;
      RECT 0.095 3.675 0.385 3.885 ;
      RECT 0.135 3.78 0.345 4.2 ;
      RECT 0.095 4.095 0.385 4.305 ;
      RECT 0.135 4.2 0.345 4.62 ;
      RECT 0.095 4.515 0.385 4.725 ;
      RECT 0.24 4.515 0.72 4.725 ;
      RECT 0.575 0.735 0.865 0.945 ;
      RECT 0.615 0.84 0.825 1.26 ;
      RECT 0.575 1.155 0.865 1.365 ;
      RECT 0.615 1.26 0.825 1.68 ;
      RECT 0.575 1.575 0.865 1.785 ;
      RECT 0.615 1.68 0.825 2.1 ;
      RECT 0.575 1.995 0.865 2.205 ;
      RECT 0.575 3.255 0.865 3.465 ;
      RECT 0.575 4.515 0.865 4.725 ;
      RECT 0.72 4.515 1.2 4.725 ;
      RECT 1.055 4.515 1.345 4.725 ;
      RECT 1.2 4.515 1.68 4.725 ;
      RECT 1.535 4.095 1.825 4.305 ;
      RECT 1.68 4.095 2.16 4.305 ;
      RECT 1.575 4.2 1.785 4.62 ;
      RECT 1.535 4.515 1.825 4.725 ;
      RECT 2.015 4.095 2.305 4.305 ;
      RECT 2.16 4.095 2.64 4.305 ;
      RECT 2.495 0.735 2.785 0.945 ;
      RECT 2.535 0.84 2.745 1.26 ;
      RECT 2.495 1.155 2.785 1.365 ;
      RECT 2.535 1.26 2.745 1.68 ;
      RECT 2.495 1.575 2.785 1.785 ;
      RECT 2.535 1.68 2.745 2.1 ;
      RECT 2.495 1.995 2.785 2.205 ;
      RECT 2.495 4.095 2.785 4.305 ;
      RECT 2.535 4.2 2.745 4.62 ;
      RECT 2.495 4.515 2.785 4.725 ;
      RECT 2.64 4.515 3.12 4.725 ;
      RECT 2.975 4.515 3.265 4.725 ;
      RECT 3.12 4.515 3.6 4.725 ;
      RECT 3.455 4.515 3.745 4.725 ;
      RECT 3.6 4.515 4.08 4.725 ;
      RECT 3.935 4.515 4.225 4.725 ;
      RECT 4.08 4.515 4.56 4.725 ;
      RECT 4.415 0.735 4.705 0.945 ;
      RECT 4.455 0.84 4.665 1.26 ;
      RECT 4.415 1.155 4.705 1.365 ;
      RECT 4.455 1.26 4.665 1.68 ;
      RECT 4.415 1.575 4.705 1.785 ;
      RECT 4.455 1.68 4.665 2.1 ;
      RECT 4.415 1.995 4.705 2.205 ;
      RECT 4.415 3.255 4.705 3.465 ;
      RECT 4.56 3.255 5.04 3.465 ;
      RECT 4.415 4.515 4.705 4.725 ;
      RECT 4.56 4.515 5.04 4.725 ;
      RECT 4.895 3.255 5.185 3.465 ;
      RECT 5.04 3.255 5.52 3.465 ;
      RECT 4.895 4.515 5.185 4.725 ;
      RECT 5.04 4.515 5.52 4.725 ;
      RECT 5.375 3.255 5.665 3.465 ;
      RECT 5.52 3.255 6 3.465 ;
      RECT 5.375 4.515 5.665 4.725 ;
      RECT 5.52 4.515 6 4.725 ;
      RECT 5.855 3.255 6.145 3.465 ;
      RECT 6 3.255 6.48 3.465 ;
      RECT 5.855 4.515 6.145 4.725 ;
      RECT 6 4.515 6.48 4.725 ;
      RECT 6.335 0.735 6.625 0.945 ;
      RECT 6.375 0.84 6.585 1.26 ;
      RECT 6.335 1.155 6.625 1.365 ;
      RECT 6.375 1.26 6.585 1.68 ;
      RECT 6.335 1.575 6.625 1.785 ;
      RECT 6.375 1.68 6.585 2.1 ;
      RECT 6.335 1.995 6.625 2.205 ;
      RECT 6.335 3.255 6.625 3.465 ;
      RECT 6.48 3.255 6.96 3.465 ;
      RECT 6.335 4.515 6.625 4.725 ;
      RECT 6.48 4.515 6.96 4.725 ;
      RECT 6.815 3.255 7.105 3.465 ;
      RECT 6.96 3.255 7.44 3.465 ;
      RECT 6.815 4.515 7.105 4.725 ;
      RECT 6.96 4.515 7.44 4.725 ;
      RECT 7.295 3.255 7.585 3.465 ;
      RECT 7.44 3.255 7.92 3.465 ;
      RECT 7.295 4.515 7.585 4.725 ;
      RECT 7.44 4.515 7.92 4.725 ;
      RECT 7.775 3.255 8.065 3.465 ;
      RECT 7.775 4.095 8.065 4.305 ;
      RECT 7.92 4.095 8.4 4.305 ;
      RECT 7.775 4.515 8.065 4.725 ;
      RECT 7.92 4.515 8.4 4.725 ;
      RECT 8.255 4.095 8.545 4.305 ;
      RECT 8.4 4.095 8.88 4.305 ;
      RECT 8.255 4.515 8.545 4.725 ;
      RECT 8.4 4.515 8.88 4.725 ;
      RECT 8.735 4.095 9.025 4.305 ;
      RECT 8.88 4.095 9.36 4.305 ;
      RECT 8.735 4.515 9.025 4.725 ;
      RECT 8.88 4.515 9.36 4.725 ;
      RECT 9.215 4.095 9.505 4.305 ;
      RECT 9.36 4.095 9.84 4.305 ;
      RECT 9.215 4.515 9.505 4.725 ;
      RECT 9.36 4.515 9.84 4.725 ;
      RECT 9.695 4.095 9.985 4.305 ;
      RECT 9.84 4.095 10.32 4.305 ;
      RECT 9.695 4.515 9.985 4.725 ;
      RECT 9.84 4.515 10.32 4.725 ;
      RECT 10.175 0.735 10.465 0.945 ;
      RECT 10.215 0.84 10.425 1.26 ;
      RECT 10.175 1.155 10.465 1.365 ;
      RECT 10.215 1.26 10.425 1.68 ;
      RECT 10.175 1.575 10.465 1.785 ;
      RECT 10.215 1.68 10.425 2.1 ;
      RECT 10.175 1.995 10.465 2.205 ;
      RECT 10.175 4.095 10.465 4.305 ;
      RECT 10.32 4.095 10.8 4.305 ;
      RECT 10.175 4.515 10.465 4.725 ;
      RECT 10.32 4.515 10.8 4.725 ;
      RECT 10.655 4.095 10.945 4.305 ;
      RECT 10.8 4.095 11.28 4.305 ;
      RECT 10.655 4.515 10.945 4.725 ;
      RECT 10.8 4.515 11.28 4.725 ;
      RECT 11.135 4.095 11.425 4.305 ;
      RECT 11.28 4.095 11.76 4.305 ;
      RECT 11.135 4.515 11.425 4.725 ;
      RECT 11.28 4.515 11.76 4.725 ;
      RECT 11.615 4.095 11.905 4.305 ;
      RECT 11.76 4.095 12.24 4.305 ;
      RECT 11.615 4.515 11.905 4.725 ;
      RECT 11.76 4.515 12.24 4.725 ;
      RECT 12.095 0.735 12.385 0.945 ;
      RECT 12.135 0.84 12.345 1.26 ;
      RECT 12.095 1.155 12.385 1.365 ;
      RECT 12.135 1.26 12.345 1.68 ;
      RECT 12.095 1.575 12.385 1.785 ;
      RECT 12.135 1.68 12.345 2.1 ;
      RECT 12.095 1.995 12.385 2.205 ;
      RECT 12.095 3.675 12.385 3.885 ;
      RECT 12.24 3.675 12.72 3.885 ;
      RECT 12.095 4.095 12.385 4.305 ;
      RECT 12.24 4.095 12.72 4.305 ;
      RECT 12.095 4.515 12.385 4.725 ;
      RECT 12.575 3.675 12.865 3.885 ;
      RECT 12.72 3.675 13.2 3.885 ;
      RECT 12.575 4.095 12.865 4.305 ;
      RECT 12.72 4.095 13.2 4.305 ;
      RECT 13.055 0.735 13.345 0.945 ;
      RECT 13.095 0.84 13.305 1.26 ;
      RECT 13.055 1.155 13.345 1.365 ;
      RECT 13.095 1.26 13.305 1.68 ;
      RECT 13.055 1.575 13.345 1.785 ;
      RECT 13.095 1.68 13.305 2.1 ;
      RECT 13.055 1.995 13.345 2.205 ;
      RECT 13.055 3.675 13.345 3.885 ;
      RECT 13.2 3.675 13.68 3.885 ;
      RECT 13.055 4.095 13.345 4.305 ;
      RECT 13.2 4.095 13.68 4.305 ;
      RECT 13.535 3.675 13.825 3.885 ;
      RECT 13.68 3.675 14.16 3.885 ;
      RECT 13.535 4.095 13.825 4.305 ;
      RECT 13.68 4.095 14.16 4.305 ;
      RECT 14.015 0.735 14.305 0.945 ;
      RECT 14.055 0.84 14.265 1.26 ;
      RECT 14.015 1.155 14.305 1.365 ;
      RECT 14.055 1.26 14.265 1.68 ;
      RECT 14.015 1.575 14.305 1.785 ;
      RECT 14.055 1.68 14.265 2.1 ;
      RECT 14.015 1.995 14.305 2.205 ;
      RECT 14.015 3.675 14.305 3.885 ;
      RECT 14.015 4.095 14.305 4.305 ;
      RECT 14.16 4.095 14.64 4.305 ;
      RECT 14.495 3.675 14.785 3.885 ;
      RECT 14.64 3.675 15.12 3.885 ;
      RECT 14.535 3.78 14.745 4.2 ;
      RECT 14.495 4.095 14.785 4.305 ;
      RECT 14.975 0.735 15.265 0.945 ;
      RECT 15.015 0.84 15.225 1.26 ;
      RECT 14.975 1.155 15.265 1.365 ;
      RECT 15.015 1.26 15.225 1.68 ;
      RECT 14.975 1.575 15.265 1.785 ;
      RECT 15.015 1.68 15.225 2.1 ;
      RECT 14.975 1.995 15.265 2.205 ;
      RECT 14.975 3.255 15.265 3.465 ;
      RECT 15.015 3.36 15.225 3.78 ;
      RECT 14.975 3.675 15.265 3.885 ;
    LAYER Metal2 ;
      RECT 0.62 1.955 0.82 3.505 ;
      RECT 0.62 4.055 0.82 6.865 ;
      RECT 1.58 1.955 1.78 3.925 ;
      RECT 2.06 5.315 2.26 6.865 ;
      RECT 2.54 1.955 2.74 4.345 ;
      RECT 3.02 3.635 3.22 6.865 ;
      RECT 3.5 1.955 3.7 3.505 ;
      RECT 4.46 1.955 4.66 3.505 ;
      RECT 5.42 1.955 5.62 3.925 ;
      RECT 6.38 1.955 6.58 3.505 ;
      RECT 6.38 4.055 6.58 6.865 ;
      RECT 7.82 3.215 8.02 4.345 ;
      RECT 9.26 1.955 9.46 6.865 ;
      RECT 10.22 1.955 10.42 4.765 ;
      RECT 10.7 5.315 10.9 6.865 ;
      RECT 11.18 1.955 11.38 3.925 ;
      RECT 12.14 1.955 12.34 4.765 ;
      RECT 13.1 1.955 13.3 4.345 ;
      RECT 14.06 1.955 14.26 3.925 ;
      RECT 15.02 1.955 15.22 3.505 ;
  END
END and2_x1

END LIBRARY
