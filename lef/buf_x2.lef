# Written by dustack-gen from the cell's schematic and the row template
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buf_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN buf_x2 0 0 ;
  SIZE 13.92 BY 9.66 ;
  SYMMETRY X Y ;
  SITE dustack_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.775 3.255 8.065 3.465 ;
        RECT 7.92 3.255 8.4 3.465 ;
        RECT 8.255 3.255 8.545 3.465 ;
        RECT 8.4 3.255 8.88 3.465 ;
        RECT 8.735 3.255 9.025 3.465 ;
        RECT 8.88 3.255 9.36 3.465 ;
        RECT 9.215 3.255 9.505 3.465 ;
        RECT 9.36 3.255 9.84 3.465 ;
        RECT 9.695 3.255 9.985 3.465 ;
        RECT 9.84 3.255 10.32 3.465 ;
        RECT 10.175 3.255 10.465 3.465 ;
        RECT 10.32 3.255 10.8 3.465 ;
        RECT 10.655 3.255 10.945 3.465 ;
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
        RECT 3.12 3.255 3.6 3.465 ;
        RECT 3.455 3.255 3.745 3.465 ;
        RECT 3.6 3.255 4.08 3.465 ;
        RECT 3.935 3.255 4.225 3.465 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.775 6.72 8.985 6.965 ;
        RECT 8.775 6.72 8.985 6.965 ;
        RECT 0.575 0.735 0.865 0.945 ;
        RECT 0.615 0.84 0.825 1.26 ;
        RECT 0.575 1.155 0.865 1.365 ;
        RECT 0.615 1.26 0.825 1.68 ;
        RECT 0.575 1.575 0.865 1.785 ;
        RECT 0.615 1.68 0.825 2.1 ;
        RECT 0.575 1.995 0.865 2.205 ;
        RECT 0.575 4.095 0.865 4.305 ;
        RECT 0.72 4.095 1.2 4.305 ;
        RECT 1.055 4.095 1.345 4.305 ;
        RECT 1.2 4.095 1.68 4.305 ;
        RECT 1.535 4.095 1.825 4.305 ;
        RECT 1.68 4.095 2.16 4.305 ;
        RECT 2.015 4.095 2.305 4.305 ;
        RECT 2.16 4.095 2.64 4.305 ;
        RECT 2.015 6.615 2.305 6.825 ;
        RECT 2.055 6.72 2.265 7.14 ;
        RECT 2.015 7.035 2.305 7.245 ;
        RECT 2.055 7.14 2.265 7.56 ;
        RECT 2.015 7.455 2.305 7.665 ;
        RECT 2.055 7.56 2.265 7.98 ;
        RECT 2.015 7.875 2.305 8.085 ;
        RECT 2.055 7.98 2.265 8.4 ;
        RECT 2.015 8.295 2.305 8.505 ;
        RECT 2.495 0.735 2.785 0.945 ;
        RECT 2.535 0.84 2.745 1.26 ;
        RECT 2.495 1.155 2.785 1.365 ;
        RECT 2.535 1.26 2.745 1.68 ;
        RECT 2.495 1.575 2.785 1.785 ;
        RECT 2.535 1.68 2.745 2.1 ;
        RECT 2.495 1.995 2.785 2.205 ;
        RECT 2.495 4.095 2.785 4.305 ;
        RECT 2.64 4.095 3.12 4.305 ;
        RECT 2.975 4.095 3.265 4.305 ;
        RECT 3.12 4.095 3.6 4.305 ;
        RECT 3.455 4.095 3.745 4.305 ;
        RECT 3.6 4.095 4.08 4.305 ;
        RECT 3.935 4.095 4.225 4.305 ;
        RECT 4.08 4.095 4.56 4.305 ;
        RECT 4.415 0.735 4.705 0.945 ;
        RECT 4.455 0.84 4.665 1.26 ;
        RECT 4.415 1.155 4.705 1.365 ;
        RECT 4.455 1.26 4.665 1.68 ;
        RECT 4.415 1.575 4.705 1.785 ;
        RECT 4.455 1.68 4.665 2.1 ;
        RECT 4.415 1.995 4.705 2.205 ;
        RECT 4.415 4.095 4.705 4.305 ;
        RECT 4.56 4.095 5.04 4.305 ;
        RECT 4.895 4.095 5.185 4.305 ;
        RECT 5.04 4.095 5.52 4.305 ;
        RECT 5.375 4.095 5.665 4.305 ;
        RECT 5.52 4.095 6 4.305 ;
        RECT 5.855 4.095 6.145 4.305 ;
        RECT 6 4.095 6.48 4.305 ;
        RECT 6.335 4.095 6.625 4.305 ;
        RECT 6.48 4.095 6.96 4.305 ;
        RECT 6.815 4.095 7.105 4.305 ;
        RECT 6.96 4.095 7.44 4.305 ;
        RECT 7.295 4.095 7.585 4.305 ;
        RECT 7.44 4.095 7.92 4.305 ;
        RECT 7.775 4.095 8.065 4.305 ;
        RECT 7.815 4.2 8.025 4.62 ;
        RECT 7.775 4.515 8.065 4.725 ;
        RECT 7.92 4.515 8.4 4.725 ;
        RECT 8.255 4.515 8.545 4.725 ;
        RECT 8.4 4.515 8.88 4.725 ;
        RECT 8.735 4.515 9.025 4.725 ;
        RECT 8.735 6.615 9.025 6.825 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.655 6.72 11.865 6.965 ;
        RECT 11.655 6.72 11.865 6.965 ;
        RECT 4.895 3.255 5.185 3.465 ;
        RECT 5.04 3.255 5.52 3.465 ;
        RECT 4.895 6.615 5.185 6.825 ;
        RECT 4.935 6.72 5.145 7.14 ;
        RECT 4.895 7.035 5.185 7.245 ;
        RECT 4.935 7.14 5.145 7.56 ;
        RECT 4.895 7.455 5.185 7.665 ;
        RECT 4.935 7.56 5.145 7.98 ;
        RECT 4.895 7.875 5.185 8.085 ;
        RECT 4.935 7.98 5.145 8.4 ;
        RECT 4.895 8.295 5.185 8.505 ;
        RECT 5.375 3.255 5.665 3.465 ;
        RECT 5.52 3.255 6 3.465 ;
        RECT 5.855 3.255 6.145 3.465 ;
        RECT 6 3.255 6.48 3.465 ;
        RECT 6.335 3.255 6.625 3.465 ;
        RECT 6.48 3.255 6.96 3.465 ;
        RECT 6.815 3.255 7.105 3.465 ;
        RECT 6.96 3.255 7.44 3.465 ;
        RECT 7.295 2.835 7.585 3.045 ;
        RECT 7.44 2.835 7.92 3.045 ;
        RECT 7.335 2.94 7.545 3.36 ;
        RECT 7.295 3.255 7.585 3.465 ;
        RECT 7.775 2.835 8.065 3.045 ;
        RECT 7.92 2.835 8.4 3.045 ;
        RECT 8.255 0.735 8.545 0.945 ;
        RECT 8.295 0.84 8.505 1.26 ;
        RECT 8.255 1.155 8.545 1.365 ;
        RECT 8.295 1.26 8.505 1.68 ;
        RECT 8.255 1.575 8.545 1.785 ;
        RECT 8.295 1.68 8.505 2.1 ;
        RECT 8.255 1.995 8.545 2.205 ;
        RECT 8.255 2.835 8.545 3.045 ;
        RECT 8.255 4.095 8.545 4.305 ;
        RECT 8.4 4.095 8.88 4.305 ;
        RECT 8.735 4.095 9.025 4.305 ;
        RECT 8.88 4.095 9.36 4.305 ;
        RECT 9.215 4.095 9.505 4.305 ;
        RECT 9.36 4.095 9.84 4.305 ;
        RECT 9.695 4.095 9.985 4.305 ;
        RECT 9.84 4.095 10.32 4.305 ;
        RECT 10.175 0.735 10.465 0.945 ;
        RECT 10.215 0.84 10.425 1.26 ;
        RECT 10.175 1.155 10.465 1.365 ;
        RECT 10.215 1.26 10.425 1.68 ;
        RECT 10.175 1.575 10.465 1.785 ;
        RECT 10.215 1.68 10.425 2.1 ;
        RECT 10.175 1.995 10.465 2.205 ;
        RECT 10.175 4.095 10.465 4.305 ;
        RECT 10.32 4.095 10.8 4.305 ;
        RECT 10.655 4.095 10.945 4.305 ;
        RECT 10.8 4.095 11.28 4.305 ;
        RECT 11.135 4.095 11.425 4.305 ;
        RECT 11.28 4.095 11.76 4.305 ;
        RECT 11.615 4.095 11.905 4.305 ;
        RECT 11.615 6.615 11.905 6.825 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 9.16 13.92 10.16 ;
        RECT 0.575 6.615 0.865 6.825 ;
        RECT 0.615 6.72 0.825 7.14 ;
        RECT 0.575 7.035 0.865 7.245 ;
        RECT 0.615 7.14 0.825 7.56 ;
        RECT 0.575 7.455 0.865 7.665 ;
        RECT 0.615 7.56 0.825 7.98 ;
        RECT 0.575 7.875 0.865 8.085 ;
        RECT 0.615 7.98 0.825 8.4 ;
        RECT 0.575 8.295 0.865 8.505 ;
        RECT 0.615 8.4 0.825 8.82 ;
        RECT 0.575 8.715 0.865 8.925 ;
        RECT 0.615 8.82 0.825 9.24 ;
        RECT 0.575 9.135 0.865 9.345 ;
        RECT 0.615 9.24 0.825 9.66 ;
        RECT 3.455 6.615 3.745 6.825 ;
        RECT 3.495 6.72 3.705 7.14 ;
        RECT 3.455 7.035 3.745 7.245 ;
        RECT 3.495 7.14 3.705 7.56 ;
        RECT 3.455 7.455 3.745 7.665 ;
        RECT 3.495 7.56 3.705 7.98 ;
        RECT 3.455 7.875 3.745 8.085 ;
        RECT 3.495 7.98 3.705 8.4 ;
        RECT 3.455 8.295 3.745 8.505 ;
        RECT 3.495 8.4 3.705 8.82 ;
        RECT 3.455 8.715 3.745 8.925 ;
        RECT 3.495 8.82 3.705 9.24 ;
        RECT 3.455 9.135 3.745 9.345 ;
        RECT 3.495 9.24 3.705 9.66 ;
        RECT 6.335 6.615 6.625 6.825 ;
        RECT 6.375 6.72 6.585 7.14 ;
        RECT 6.335 7.035 6.625 7.245 ;
        RECT 6.375 7.14 6.585 7.56 ;
        RECT 6.335 7.455 6.625 7.665 ;
        RECT 6.375 7.56 6.585 7.98 ;
        RECT 6.335 7.875 6.625 8.085 ;
        RECT 6.375 7.98 6.585 8.4 ;
        RECT 6.335 8.295 6.625 8.505 ;
        RECT 6.375 8.4 6.585 8.82 ;
        RECT 6.335 8.715 6.625 8.925 ;
        RECT 6.375 8.82 6.585 9.24 ;
        RECT 6.335 9.135 6.625 9.345 ;
        RECT 6.375 9.24 6.585 9.66 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.5 13.92 0.5 ;
        RECT 0 4.935 13.92 5.145 ;
        RECT 7.335 6.72 7.545 6.965 ;
        RECT 10.215 6.72 10.425 6.965 ;
        RECT 10.215 6.72 10.425 6.965 ;
        RECT 13.095 6.72 13.305 6.965 ;
        RECT 5.415 0 5.625 0.42 ;
        RECT 5.375 0.315 5.665 0.525 ;
        RECT 5.415 0.42 5.625 0.84 ;
        RECT 5.375 0.735 5.665 0.945 ;
        RECT 5.415 0.84 5.625 1.26 ;
        RECT 5.375 1.155 5.665 1.365 ;
        RECT 5.415 1.26 5.625 1.68 ;
        RECT 5.375 1.575 5.665 1.785 ;
        RECT 5.415 1.68 5.625 2.1 ;
        RECT 5.375 1.995 5.665 2.205 ;
        RECT 7.335 5.04 7.545 5.46 ;
        RECT 7.295 5.355 7.585 5.565 ;
        RECT 7.44 5.355 7.92 5.565 ;
        RECT 7.295 6.615 7.585 6.825 ;
        RECT 7.815 5.04 8.025 5.46 ;
        RECT 7.775 5.355 8.065 5.565 ;
        RECT 9.255 5.04 9.465 5.46 ;
        RECT 9.215 5.355 9.505 5.565 ;
        RECT 10.215 5.04 10.425 5.46 ;
        RECT 10.175 5.355 10.465 5.565 ;
        RECT 10.32 5.355 10.8 5.565 ;
        RECT 10.175 6.615 10.465 6.825 ;
        RECT 10.695 5.04 10.905 5.46 ;
        RECT 10.655 5.355 10.945 5.565 ;
        RECT 12.135 5.04 12.345 5.46 ;
        RECT 12.095 5.355 12.385 5.565 ;
        RECT 13.095 0 13.305 0.42 ;
        RECT 13.055 0.315 13.345 0.525 ;
        RECT 13.095 0.42 13.305 0.84 ;
        RECT 13.055 0.735 13.345 0.945 ;
        RECT 13.095 0.84 13.305 1.26 ;
        RECT 13.055 1.155 13.345 1.365 ;
        RECT 13.095 1.26 13.305 1.68 ;
        RECT 13.055 1.575 13.345 1.785 ;
        RECT 13.095 1.68 13.305 2.1 ;
        RECT 13.055 1.995 13.345 2.205 ;
        RECT 13.095 5.04 13.305 5.46 ;
        RECT 13.055 5.355 13.345 5.565 ;
        RECT 13.055 6.615 13.345 6.825 ;
    END
  END VSS
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 2.415 13.92 2.625 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.775 13.92 5.985 ;
    END
  END VBP
  OBS
    LAYER Metal1 ;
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
      RECT 3.455 0.735 3.745 0.945 ;
      RECT 3.495 0.84 3.705 1.26 ;
      RECT 3.455 1.155 3.745 1.365 ;
      RECT 3.495 1.26 3.705 1.68 ;
      RECT 3.455 1.575 3.745 1.785 ;
      RECT 3.495 1.68 3.705 2.1 ;
      RECT 3.455 1.995 3.745 2.205 ;
      RECT 3.455 3.675 3.745 3.885 ;
      RECT 3.455 4.515 3.745 4.725 ;
      RECT 3.6 4.515 4.08 4.725 ;
      RECT 3.935 4.515 4.225 4.725 ;
      RECT 4.08 4.515 4.56 4.725 ;
      RECT 4.415 4.515 4.705 4.725 ;
      RECT 4.56 4.515 5.04 4.725 ;
      RECT 4.895 4.515 5.185 4.725 ;
      RECT 5.04 4.515 5.52 4.725 ;
      RECT 5.375 4.515 5.665 4.725 ;
      RECT 5.52 4.515 6 4.725 ;
      RECT 5.855 4.515 6.145 4.725 ;
      RECT 6 4.515 6.48 4.725 ;
      RECT 6.335 4.515 6.625 4.725 ;
      RECT 6.48 4.515 6.96 4.725 ;
      RECT 6.815 4.515 7.105 4.725 ;
      RECT 6.96 4.515 7.44 4.725 ;
      RECT 7.295 0.735 7.585 0.945 ;
      RECT 7.335 0.84 7.545 1.26 ;
      RECT 7.295 1.155 7.585 1.365 ;
      RECT 7.335 1.26 7.545 1.68 ;
      RECT 7.295 1.575 7.585 1.785 ;
      RECT 7.335 1.68 7.545 2.1 ;
      RECT 7.295 1.995 7.585 2.205 ;
      RECT 7.295 3.675 7.585 3.885 ;
      RECT 7.44 3.675 7.92 3.885 ;
      RECT 7.295 4.515 7.585 4.725 ;
      RECT 7.775 3.675 8.065 3.885 ;
      RECT 7.92 3.675 8.4 3.885 ;
      RECT 8.255 3.675 8.545 3.885 ;
      RECT 8.4 3.675 8.88 3.885 ;
      RECT 8.735 3.675 9.025 3.885 ;
      RECT 8.88 3.675 9.36 3.885 ;
      RECT 9.215 0.735 9.505 0.945 ;
      RECT 9.255 0.84 9.465 1.26 ;
      RECT 9.215 1.155 9.505 1.365 ;
      RECT 9.255 1.26 9.465 1.68 ;
      RECT 9.215 1.575 9.505 1.785 ;
      RECT 9.255 1.68 9.465 2.1 ;
      RECT 9.215 1.995 9.505 2.205 ;
      RECT 9.215 3.675 9.505 3.885 ;
      RECT 9.36 3.675 9.84 3.885 ;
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
      RECT 11.135 3.255 11.425 3.465 ;
      RECT 11.175 3.36 11.385 3.78 ;
      RECT 11.135 3.675 11.425 3.885 ;
    LAYER Metal2 ;
      RECT 0.62 1.955 0.82 4.345 ;
      RECT 1.58 1.955 1.78 3.925 ;
      RECT 2.06 4.055 2.26 6.865 ;
      RECT 2.54 1.955 2.74 4.345 ;
      RECT 3.5 1.955 3.7 4.765 ;
      RECT 4.46 1.955 4.66 4.345 ;
      RECT 4.94 3.215 5.14 6.865 ;
      RECT 7.34 1.955 7.54 4.765 ;
      RECT 7.34 5.315 7.54 6.865 ;
      RECT 8.3 1.955 8.5 4.345 ;
      RECT 8.78 4.475 8.98 6.865 ;
      RECT 9.26 1.955 9.46 3.925 ;
      RECT 10.22 1.955 10.42 4.345 ;
      RECT 10.22 5.315 10.42 6.865 ;
      RECT 11.18 1.955 11.38 3.505 ;
      RECT 11.66 4.055 11.86 6.865 ;
      RECT 13.1 5.315 13.3 6.865 ;
  END
END buf_x2

END LIBRARY
