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
        RECT 3.935 3.255 4.225 3.465 ;
        RECT 4.08 3.255 4.56 3.465 ;
        RECT 4.415 3.255 4.705 3.465 ;
        RECT 4.56 3.255 5.04 3.465 ;
        RECT 4.895 3.255 5.185 3.465 ;
        RECT 5.04 3.255 5.52 3.465 ;
        RECT 5.375 3.255 5.665 3.465 ;
        RECT 5.52 3.255 6 3.465 ;
        RECT 5.855 3.255 6.145 3.465 ;
        RECT 6 3.255 6.48 3.465 ;
        RECT 6.335 3.255 6.625 3.465 ;
        RECT 6.48 3.255 6.96 3.465 ;
        RECT 6.815 3.255 7.105 3.465 ;
    END
  END A
  PIN A_N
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
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.935 6.72 5.145 6.965 ;
        RECT 4.935 6.72 5.145 6.965 ;
        RECT 4.895 3.675 5.185 3.885 ;
        RECT 5.04 3.675 5.52 3.885 ;
        RECT 4.895 6.615 5.185 6.825 ;
        RECT 5.375 3.675 5.665 3.885 ;
        RECT 5.52 3.675 6 3.885 ;
        RECT 5.855 3.675 6.145 3.885 ;
        RECT 6 3.675 6.48 3.885 ;
        RECT 6.335 3.675 6.625 3.885 ;
        RECT 6.48 3.675 6.96 3.885 ;
        RECT 6.815 3.675 7.105 3.885 ;
        RECT 6.96 3.675 7.44 3.885 ;
        RECT 7.295 3.675 7.585 3.885 ;
        RECT 7.44 3.675 7.92 3.885 ;
        RECT 7.775 3.675 8.065 3.885 ;
        RECT 7.92 3.675 8.4 3.885 ;
        RECT 8.255 0.735 8.545 0.945 ;
        RECT 8.295 0.84 8.505 1.26 ;
        RECT 8.255 1.155 8.545 1.365 ;
        RECT 8.295 1.26 8.505 1.68 ;
        RECT 8.255 1.575 8.545 1.785 ;
        RECT 8.295 1.68 8.505 2.1 ;
        RECT 8.255 1.995 8.545 2.205 ;
        RECT 8.255 3.675 8.545 3.885 ;
        RECT 8.4 3.675 8.88 3.885 ;
        RECT 8.735 3.675 9.025 3.885 ;
        RECT 8.88 3.675 9.36 3.885 ;
        RECT 9.215 3.675 9.505 3.885 ;
        RECT 9.36 3.675 9.84 3.885 ;
        RECT 9.695 3.675 9.985 3.885 ;
        RECT 9.84 3.675 10.32 3.885 ;
        RECT 10.175 0.735 10.465 0.945 ;
        RECT 10.215 0.84 10.425 1.26 ;
        RECT 10.175 1.155 10.465 1.365 ;
        RECT 10.215 1.26 10.425 1.68 ;
        RECT 10.175 1.575 10.465 1.785 ;
        RECT 10.215 1.68 10.425 2.1 ;
        RECT 10.175 1.995 10.465 2.205 ;
        RECT 10.175 3.675 10.465 3.885 ;
        RECT 10.215 3.78 10.425 4.2 ;
        RECT 10.175 4.095 10.465 4.305 ;
        RECT 10.32 4.095 10.8 4.305 ;
        RECT 10.655 4.095 10.945 4.305 ;
        RECT 10.8 4.095 11.28 4.305 ;
        RECT 11.135 4.095 11.425 4.305 ;
        RECT 11.28 4.095 11.76 4.305 ;
        RECT 11.615 4.095 11.905 4.305 ;
        RECT 11.615 6.615 11.905 6.825 ;
        RECT 11.655 6.72 11.865 7.14 ;
        RECT 11.615 7.035 11.905 7.245 ;
        RECT 11.655 7.14 11.865 7.56 ;
        RECT 11.615 7.455 11.905 7.665 ;
        RECT 11.655 7.56 11.865 7.98 ;
        RECT 11.615 7.875 11.905 8.085 ;
        RECT 11.655 7.98 11.865 8.4 ;
        RECT 11.615 8.295 11.905 8.505 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.055 6.72 2.265 6.965 ;
        RECT 2.055 6.72 2.265 6.965 ;
        RECT 2.015 4.095 2.305 4.305 ;
        RECT 2.16 4.095 2.64 4.305 ;
        RECT 2.015 6.615 2.305 6.825 ;
        RECT 2.495 4.095 2.785 4.305 ;
        RECT 2.64 4.095 3.12 4.305 ;
        RECT 2.975 3.675 3.265 3.885 ;
        RECT 3.12 3.675 3.6 3.885 ;
        RECT 3.015 3.78 3.225 4.2 ;
        RECT 2.975 4.095 3.265 4.305 ;
        RECT 3.455 3.675 3.745 3.885 ;
        RECT 3.6 3.675 4.08 3.885 ;
        RECT 3.935 3.675 4.225 3.885 ;
        RECT 4.08 3.675 4.56 3.885 ;
        RECT 4.415 0.735 4.705 0.945 ;
        RECT 4.455 0.84 4.665 1.26 ;
        RECT 4.415 1.155 4.705 1.365 ;
        RECT 4.455 1.26 4.665 1.68 ;
        RECT 4.415 1.575 4.705 1.785 ;
        RECT 4.455 1.68 4.665 2.1 ;
        RECT 4.415 1.995 4.705 2.205 ;
        RECT 4.415 3.675 4.705 3.885 ;
        RECT 4.455 3.78 4.665 4.2 ;
        RECT 4.415 4.095 4.705 4.305 ;
        RECT 4.56 4.095 5.04 4.305 ;
        RECT 4.895 4.095 5.185 4.305 ;
        RECT 5.04 4.095 5.52 4.305 ;
        RECT 5.375 4.095 5.665 4.305 ;
        RECT 5.52 4.095 6 4.305 ;
        RECT 5.855 4.095 6.145 4.305 ;
        RECT 6 4.095 6.48 4.305 ;
        RECT 6.335 0.735 6.625 0.945 ;
        RECT 6.375 0.84 6.585 1.26 ;
        RECT 6.335 1.155 6.625 1.365 ;
        RECT 6.375 1.26 6.585 1.68 ;
        RECT 6.335 1.575 6.625 1.785 ;
        RECT 6.375 1.68 6.585 2.1 ;
        RECT 6.335 1.995 6.625 2.205 ;
        RECT 6.335 4.095 6.625 4.305 ;
        RECT 6.48 4.095 6.96 4.305 ;
        RECT 6.815 4.095 7.105 4.305 ;
        RECT 6.96 4.095 7.44 4.305 ;
        RECT 7.295 4.095 7.585 4.305 ;
        RECT 7.44 4.095 7.92 4.305 ;
        RECT 7.775 4.095 8.065 4.305 ;
        RECT 7.92 4.095 8.4 4.305 ;
        RECT 8.255 4.095 8.545 4.305 ;
        RECT 8.4 4.095 8.88 4.305 ;
        RECT 8.735 4.095 9.025 4.305 ;
        RECT 8.735 6.615 9.025 6.825 ;
        RECT 8.775 6.72 8.985 7.14 ;
        RECT 8.735 7.035 9.025 7.245 ;
        RECT 8.775 7.14 8.985 7.56 ;
        RECT 8.735 7.455 9.025 7.665 ;
        RECT 8.775 7.56 8.985 7.98 ;
        RECT 8.735 7.875 9.025 8.085 ;
        RECT 8.775 7.98 8.985 8.4 ;
        RECT 8.735 8.295 9.025 8.505 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 9.16 13.92 10.16 ;
        RECT 7.295 6.615 7.585 6.825 ;
        RECT 7.335 6.72 7.545 7.14 ;
        RECT 7.295 7.035 7.585 7.245 ;
        RECT 7.335 7.14 7.545 7.56 ;
        RECT 7.295 7.455 7.585 7.665 ;
        RECT 7.335 7.56 7.545 7.98 ;
        RECT 7.295 7.875 7.585 8.085 ;
        RECT 7.335 7.98 7.545 8.4 ;
        RECT 7.295 8.295 7.585 8.505 ;
        RECT 7.335 8.4 7.545 8.82 ;
        RECT 7.295 8.715 7.585 8.925 ;
        RECT 7.335 8.82 7.545 9.24 ;
        RECT 7.295 9.135 7.585 9.345 ;
        RECT 7.335 9.24 7.545 9.66 ;
        RECT 10.175 6.615 10.465 6.825 ;
        RECT 10.215 6.72 10.425 7.14 ;
        RECT 10.175 7.035 10.465 7.245 ;
        RECT 10.215 7.14 10.425 7.56 ;
        RECT 10.175 7.455 10.465 7.665 ;
        RECT 10.215 7.56 10.425 7.98 ;
        RECT 10.175 7.875 10.465 8.085 ;
        RECT 10.215 7.98 10.425 8.4 ;
        RECT 10.175 8.295 10.465 8.505 ;
        RECT 10.215 8.4 10.425 8.82 ;
        RECT 10.175 8.715 10.465 8.925 ;
        RECT 10.215 8.82 10.425 9.24 ;
        RECT 10.175 9.135 10.465 9.345 ;
        RECT 10.215 9.24 10.425 9.66 ;
        RECT 13.055 6.615 13.345 6.825 ;
        RECT 13.095 6.72 13.305 7.14 ;
        RECT 13.055 7.035 13.345 7.245 ;
        RECT 13.095 7.14 13.305 7.56 ;
        RECT 13.055 7.455 13.345 7.665 ;
        RECT 13.095 7.56 13.305 7.98 ;
        RECT 13.055 7.875 13.345 8.085 ;
        RECT 13.095 7.98 13.305 8.4 ;
        RECT 13.055 8.295 13.345 8.505 ;
        RECT 13.095 8.4 13.305 8.82 ;
        RECT 13.055 8.715 13.345 8.925 ;
        RECT 13.095 8.82 13.305 9.24 ;
        RECT 13.055 9.135 13.345 9.345 ;
        RECT 13.095 9.24 13.305 9.66 ;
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
        RECT 3.495 6.72 3.705 6.965 ;
        RECT 6.375 6.72 6.585 6.965 ;
        RECT 0.615 6.72 0.825 6.965 ;
        RECT 3.495 6.72 3.705 6.965 ;
        RECT 0.615 0 0.825 0.42 ;
        RECT 0.575 0.315 0.865 0.525 ;
        RECT 0.615 0.42 0.825 0.84 ;
        RECT 0.575 0.735 0.865 0.945 ;
        RECT 0.615 0.84 0.825 1.26 ;
        RECT 0.575 1.155 0.865 1.365 ;
        RECT 0.615 1.26 0.825 1.68 ;
        RECT 0.575 1.575 0.865 1.785 ;
        RECT 0.615 1.68 0.825 2.1 ;
        RECT 0.575 1.995 0.865 2.205 ;
        RECT 0.615 5.04 0.825 5.46 ;
        RECT 0.575 5.355 0.865 5.565 ;
        RECT 0.72 5.355 1.2 5.565 ;
        RECT 0.575 6.615 0.865 6.825 ;
        RECT 1.095 5.04 1.305 5.46 ;
        RECT 1.055 5.355 1.345 5.565 ;
        RECT 2.535 5.04 2.745 5.46 ;
        RECT 2.495 5.355 2.785 5.565 ;
        RECT 3.495 5.04 3.705 5.46 ;
        RECT 3.455 5.355 3.745 5.565 ;
        RECT 3.6 5.355 4.08 5.565 ;
        RECT 3.455 6.615 3.745 6.825 ;
        RECT 3.975 5.04 4.185 5.46 ;
        RECT 3.935 5.355 4.225 5.565 ;
        RECT 5.415 5.04 5.625 5.46 ;
        RECT 5.375 5.355 5.665 5.565 ;
        RECT 6.375 5.04 6.585 5.46 ;
        RECT 6.335 5.355 6.625 5.565 ;
        RECT 6.335 6.615 6.625 6.825 ;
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
      RECT 2.495 0.735 2.785 0.945 ;
      RECT 2.535 0.84 2.745 1.26 ;
      RECT 2.495 1.155 2.785 1.365 ;
      RECT 2.535 1.26 2.745 1.68 ;
      RECT 2.495 1.575 2.785 1.785 ;
      RECT 2.535 1.68 2.745 2.1 ;
      RECT 2.495 1.995 2.785 2.205 ;
      RECT 2.495 3.255 2.785 3.465 ;
      RECT 2.64 3.255 3.12 3.465 ;
      RECT 2.975 3.255 3.265 3.465 ;
      RECT 3.12 3.255 3.6 3.465 ;
      RECT 3.455 0.735 3.745 0.945 ;
      RECT 3.495 0.84 3.705 1.26 ;
      RECT 3.455 1.155 3.745 1.365 ;
      RECT 3.495 1.26 3.705 1.68 ;
      RECT 3.455 1.575 3.745 1.785 ;
      RECT 3.495 1.68 3.705 2.1 ;
      RECT 3.455 1.995 3.745 2.205 ;
      RECT 3.455 3.255 3.745 3.465 ;
      RECT 3.455 4.515 3.745 4.725 ;
      RECT 3.6 4.515 4.08 4.725 ;
      RECT 3.935 4.515 4.225 4.725 ;
      RECT 4.08 4.515 4.56 4.725 ;
      RECT 4.415 4.515 4.705 4.725 ;
      RECT 4.56 4.515 5.04 4.725 ;
      RECT 4.895 4.515 5.185 4.725 ;
      RECT 5.04 4.515 5.52 4.725 ;
      RECT 5.375 0.735 5.665 0.945 ;
      RECT 5.415 0.84 5.625 1.26 ;
      RECT 5.375 1.155 5.665 1.365 ;
      RECT 5.415 1.26 5.625 1.68 ;
      RECT 5.375 1.575 5.665 1.785 ;
      RECT 5.415 1.68 5.625 2.1 ;
      RECT 5.375 1.995 5.665 2.205 ;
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
      RECT 7.295 4.515 7.585 4.725 ;
      RECT 7.44 4.515 7.92 4.725 ;
      RECT 7.775 4.515 8.065 4.725 ;
      RECT 7.92 4.515 8.4 4.725 ;
      RECT 8.255 4.515 8.545 4.725 ;
      RECT 8.4 4.515 8.88 4.725 ;
      RECT 8.735 4.515 9.025 4.725 ;
      RECT 8.88 4.515 9.36 4.725 ;
      RECT 9.215 0.735 9.505 0.945 ;
      RECT 9.255 0.84 9.465 1.26 ;
      RECT 9.215 1.155 9.505 1.365 ;
      RECT 9.255 1.26 9.465 1.68 ;
      RECT 9.215 1.575 9.505 1.785 ;
      RECT 9.255 1.68 9.465 2.1 ;
      RECT 9.215 1.995 9.505 2.205 ;
      RECT 9.215 4.095 9.505 4.305 ;
      RECT 9.255 4.2 9.465 4.62 ;
      RECT 9.215 4.515 9.505 4.725 ;
      RECT 9.36 4.515 9.84 4.725 ;
      RECT 9.695 4.515 9.985 4.725 ;
      RECT 9.84 4.515 10.32 4.725 ;
      RECT 10.175 4.515 10.465 4.725 ;
      RECT 10.32 4.515 10.8 4.725 ;
      RECT 10.655 4.515 10.945 4.725 ;
      RECT 10.8 4.515 11.28 4.725 ;
      RECT 11.135 0.735 11.425 0.945 ;
      RECT 11.175 0.84 11.385 1.26 ;
      RECT 11.135 1.155 11.425 1.365 ;
      RECT 11.175 1.26 11.385 1.68 ;
      RECT 11.135 1.575 11.425 1.785 ;
      RECT 11.175 1.68 11.385 2.1 ;
      RECT 11.135 1.995 11.425 2.205 ;
      RECT 11.135 4.515 11.425 4.725 ;
    LAYER Metal2 ;
      RECT 0.62 5.315 0.82 6.865 ;
      RECT 2.06 4.055 2.26 6.865 ;
      RECT 2.54 1.955 2.74 3.505 ;
      RECT 3.5 1.955 3.7 4.765 ;
      RECT 3.5 5.315 3.7 6.865 ;
      RECT 4.46 1.955 4.66 3.925 ;
      RECT 4.94 3.635 5.14 6.865 ;
      RECT 5.42 1.955 5.62 4.765 ;
      RECT 6.38 1.955 6.58 4.345 ;
      RECT 6.38 5.315 6.58 6.865 ;
      RECT 7.34 1.955 7.54 4.765 ;
      RECT 8.3 1.955 8.5 3.925 ;
      RECT 8.78 4.055 8.98 6.865 ;
      RECT 9.26 1.955 9.46 4.345 ;
      RECT 10.22 1.955 10.42 3.925 ;
      RECT 11.18 1.955 11.38 4.765 ;
      RECT 11.66 4.055 11.86 6.865 ;
  END
END buf_x2

END LIBRARY
