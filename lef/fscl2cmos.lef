# Written by dustack-gen from the cell's schematic and the row template
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fscl2cmos
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fscl2cmos 0 0 ;
  SIZE 13.92 BY 9.66 ;
  SYMMETRY X Y ;
  SITE dustack_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.975 4.095 3.265 4.305 ;
        RECT 3.12 4.095 3.6 4.305 ;
        RECT 3.455 4.095 3.745 4.305 ;
        RECT 3.6 4.095 4.08 4.305 ;
        RECT 3.935 4.095 4.225 4.305 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.895 4.095 5.185 4.305 ;
        RECT 5.04 4.095 5.52 4.305 ;
        RECT 5.375 4.095 5.665 4.305 ;
        RECT 5.52 4.095 6 4.305 ;
        RECT 5.855 4.095 6.145 4.305 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 10.655 3.255 10.945 3.465 ;
        RECT 10.8 3.255 11.28 3.465 ;
        RECT 10.655 6.615 10.945 6.825 ;
        RECT 10.695 6.72 10.905 7.14 ;
        RECT 10.655 7.035 10.945 7.245 ;
        RECT 10.695 7.14 10.905 7.56 ;
        RECT 10.655 7.455 10.945 7.665 ;
        RECT 10.695 7.56 10.905 7.98 ;
        RECT 10.655 7.875 10.945 8.085 ;
        RECT 10.695 7.98 10.905 8.4 ;
        RECT 10.655 8.295 10.945 8.505 ;
        RECT 11.135 3.255 11.425 3.465 ;
        RECT 11.28 3.255 11.76 3.465 ;
        RECT 11.615 3.255 11.905 3.465 ;
        RECT 11.76 3.255 12.24 3.465 ;
        RECT 12.095 1.575 12.385 1.785 ;
        RECT 12.135 1.68 12.345 2.1 ;
        RECT 12.095 1.995 12.385 2.205 ;
        RECT 12.095 3.255 12.385 3.465 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 9.16 13.92 10.16 ;
        RECT 2.975 6.615 3.265 6.825 ;
        RECT 3.015 6.72 3.225 7.14 ;
        RECT 2.975 7.035 3.265 7.245 ;
        RECT 3.015 7.14 3.225 7.56 ;
        RECT 2.975 7.455 3.265 7.665 ;
        RECT 3.015 7.56 3.225 7.98 ;
        RECT 2.975 7.875 3.265 8.085 ;
        RECT 3.015 7.98 3.225 8.4 ;
        RECT 2.975 8.295 3.265 8.505 ;
        RECT 3.015 8.4 3.225 8.82 ;
        RECT 2.975 8.715 3.265 8.925 ;
        RECT 3.015 8.82 3.225 9.24 ;
        RECT 2.975 9.135 3.265 9.345 ;
        RECT 3.015 9.24 3.225 9.66 ;
        RECT 4.895 6.615 5.185 6.825 ;
        RECT 4.935 6.72 5.145 7.14 ;
        RECT 4.895 7.035 5.185 7.245 ;
        RECT 4.935 7.14 5.145 7.56 ;
        RECT 4.895 7.455 5.185 7.665 ;
        RECT 4.935 7.56 5.145 7.98 ;
        RECT 4.895 7.875 5.185 8.085 ;
        RECT 4.935 7.98 5.145 8.4 ;
        RECT 4.895 8.295 5.185 8.505 ;
        RECT 4.935 8.4 5.145 8.82 ;
        RECT 4.895 8.715 5.185 8.925 ;
        RECT 4.935 8.82 5.145 9.24 ;
        RECT 4.895 9.135 5.185 9.345 ;
        RECT 4.935 9.24 5.145 9.66 ;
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
        RECT 9.695 6.615 9.985 6.825 ;
        RECT 9.735 6.72 9.945 7.14 ;
        RECT 9.695 7.035 9.985 7.245 ;
        RECT 9.735 7.14 9.945 7.56 ;
        RECT 9.695 7.455 9.985 7.665 ;
        RECT 9.735 7.56 9.945 7.98 ;
        RECT 9.695 7.875 9.985 8.085 ;
        RECT 9.735 7.98 9.945 8.4 ;
        RECT 9.695 8.295 9.985 8.505 ;
        RECT 9.735 8.4 9.945 8.82 ;
        RECT 9.695 8.715 9.985 8.925 ;
        RECT 9.735 8.82 9.945 9.24 ;
        RECT 9.695 9.135 9.985 9.345 ;
        RECT 9.735 9.24 9.945 9.66 ;
        RECT 11.615 6.615 11.905 6.825 ;
        RECT 11.655 6.72 11.865 7.14 ;
        RECT 11.615 7.035 11.905 7.245 ;
        RECT 11.655 7.14 11.865 7.56 ;
        RECT 11.615 7.455 11.905 7.665 ;
        RECT 11.655 7.56 11.865 7.98 ;
        RECT 11.615 7.875 11.905 8.085 ;
        RECT 11.655 7.98 11.865 8.4 ;
        RECT 11.615 8.295 11.905 8.505 ;
        RECT 11.655 8.4 11.865 8.82 ;
        RECT 11.615 8.715 11.905 8.925 ;
        RECT 11.655 8.82 11.865 9.24 ;
        RECT 11.615 9.135 11.905 9.345 ;
        RECT 11.655 9.24 11.865 9.66 ;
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
        RECT 7.335 1.855 7.545 2.1 ;
        RECT 10.215 1.855 10.425 2.1 ;
        RECT 10.215 1.855 10.425 2.1 ;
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
        RECT 7.335 0 7.545 0.42 ;
        RECT 7.295 0.315 7.585 0.525 ;
        RECT 7.335 0.42 7.545 0.84 ;
        RECT 7.295 0.735 7.585 0.945 ;
        RECT 7.335 0.84 7.545 1.26 ;
        RECT 7.295 1.155 7.585 1.365 ;
        RECT 7.335 1.26 7.545 1.68 ;
        RECT 7.295 1.575 7.585 1.785 ;
        RECT 7.335 1.68 7.545 2.1 ;
        RECT 7.295 1.995 7.585 2.205 ;
        RECT 10.215 0 10.425 0.42 ;
        RECT 10.175 0.315 10.465 0.525 ;
        RECT 10.215 0.42 10.425 0.84 ;
        RECT 10.175 0.735 10.465 0.945 ;
        RECT 10.215 0.84 10.425 1.26 ;
        RECT 10.175 1.155 10.465 1.365 ;
        RECT 10.215 1.26 10.425 1.68 ;
        RECT 10.175 1.575 10.465 1.785 ;
        RECT 10.215 1.68 10.425 2.1 ;
        RECT 10.175 1.995 10.465 2.205 ;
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
      RECT 8.295 1.855 8.505 2.1 ;
      RECT 11.175 1.855 11.385 2.1 ;
      RECT 9.255 1.855 9.465 2.1 ;
      RECT 2.495 0.735 2.785 0.945 ;
      RECT 2.535 0.84 2.745 1.26 ;
      RECT 2.495 1.155 2.785 1.365 ;
      RECT 2.535 1.26 2.745 1.68 ;
      RECT 2.495 1.575 2.785 1.785 ;
      RECT 2.535 1.68 2.745 2.1 ;
      RECT 2.495 1.995 2.785 2.205 ;
      RECT 2.495 3.675 2.785 3.885 ;
      RECT 2.64 3.675 3.12 3.885 ;
      RECT 2.975 3.675 3.265 3.885 ;
      RECT 3.12 3.675 3.6 3.885 ;
      RECT 2.975 5.355 3.265 5.565 ;
      RECT 3.12 5.355 3.6 5.565 ;
      RECT 3.455 0.735 3.745 0.945 ;
      RECT 3.495 0.84 3.705 1.26 ;
      RECT 3.455 1.155 3.745 1.365 ;
      RECT 3.495 1.26 3.705 1.68 ;
      RECT 3.455 1.575 3.745 1.785 ;
      RECT 3.495 1.68 3.705 2.1 ;
      RECT 3.455 1.995 3.745 2.205 ;
      RECT 3.455 3.675 3.745 3.885 ;
      RECT 3.6 3.675 4.08 3.885 ;
      RECT 3.455 4.515 3.745 4.725 ;
      RECT 3.6 4.515 4.08 4.725 ;
      RECT 3.455 5.355 3.745 5.565 ;
      RECT 3.935 3.675 4.225 3.885 ;
      RECT 4.08 3.675 4.56 3.885 ;
      RECT 3.935 4.515 4.225 4.725 ;
      RECT 4.08 4.515 4.56 4.725 ;
      RECT 3.935 6.615 4.225 6.825 ;
      RECT 3.975 6.72 4.185 7.14 ;
      RECT 3.935 7.035 4.225 7.245 ;
      RECT 3.975 7.14 4.185 7.56 ;
      RECT 3.935 7.455 4.225 7.665 ;
      RECT 4.415 0.735 4.705 0.945 ;
      RECT 4.455 0.84 4.665 1.26 ;
      RECT 4.415 1.155 4.705 1.365 ;
      RECT 4.455 1.26 4.665 1.68 ;
      RECT 4.415 1.575 4.705 1.785 ;
      RECT 4.455 1.68 4.665 2.1 ;
      RECT 4.415 1.995 4.705 2.205 ;
      RECT 4.415 3.255 4.705 3.465 ;
      RECT 4.455 3.36 4.665 3.78 ;
      RECT 4.415 3.675 4.705 3.885 ;
      RECT 4.56 3.675 5.04 3.885 ;
      RECT 4.415 4.515 4.705 4.725 ;
      RECT 4.56 4.515 5.04 4.725 ;
      RECT 4.895 3.675 5.185 3.885 ;
      RECT 5.04 3.675 5.52 3.885 ;
      RECT 4.895 4.515 5.185 4.725 ;
      RECT 5.04 4.515 5.52 4.725 ;
      RECT 5.375 0.735 5.665 0.945 ;
      RECT 5.415 0.84 5.625 1.26 ;
      RECT 5.375 1.155 5.665 1.365 ;
      RECT 5.415 1.26 5.625 1.68 ;
      RECT 5.375 1.575 5.665 1.785 ;
      RECT 5.415 1.68 5.625 2.1 ;
      RECT 5.375 1.995 5.665 2.205 ;
      RECT 5.375 3.675 5.665 3.885 ;
      RECT 5.52 3.675 6 3.885 ;
      RECT 5.375 4.515 5.665 4.725 ;
      RECT 5.52 4.515 6 4.725 ;
      RECT 5.375 5.355 5.665 5.565 ;
      RECT 5.52 5.355 6 5.565 ;
      RECT 5.855 3.675 6.145 3.885 ;
      RECT 6 3.675 6.48 3.885 ;
      RECT 5.855 4.515 6.145 4.725 ;
      RECT 6 4.515 6.48 4.725 ;
      RECT 5.855 5.355 6.145 5.565 ;
      RECT 6 5.355 6.48 5.565 ;
      RECT 5.855 6.615 6.145 6.825 ;
      RECT 5.895 6.72 6.105 7.14 ;
      RECT 5.855 7.035 6.145 7.245 ;
      RECT 5.895 7.14 6.105 7.56 ;
      RECT 5.855 7.455 6.145 7.665 ;
      RECT 6.335 0.735 6.625 0.945 ;
      RECT 6.375 0.84 6.585 1.26 ;
      RECT 6.335 1.155 6.625 1.365 ;
      RECT 6.375 1.26 6.585 1.68 ;
      RECT 6.335 1.575 6.625 1.785 ;
      RECT 6.375 1.68 6.585 2.1 ;
      RECT 6.335 1.995 6.625 2.205 ;
      RECT 6.335 3.255 6.625 3.465 ;
      RECT 6.375 3.36 6.585 3.78 ;
      RECT 6.335 3.675 6.625 3.885 ;
      RECT 6.335 4.515 6.625 4.725 ;
      RECT 6.48 4.515 6.96 4.725 ;
      RECT 6.335 5.355 6.625 5.565 ;
      RECT 6.48 5.355 6.96 5.565 ;
      RECT 6.815 4.095 7.105 4.305 ;
      RECT 6.96 4.095 7.44 4.305 ;
      RECT 6.815 4.515 7.105 4.725 ;
      RECT 6.96 4.515 7.44 4.725 ;
      RECT 6.815 5.355 7.105 5.565 ;
      RECT 6.96 5.355 7.44 5.565 ;
      RECT 6.815 6.615 7.105 6.825 ;
      RECT 6.855 6.72 7.065 7.14 ;
      RECT 6.815 7.035 7.105 7.245 ;
      RECT 6.855 7.14 7.065 7.56 ;
      RECT 6.815 7.455 7.105 7.665 ;
      RECT 7.295 4.095 7.585 4.305 ;
      RECT 7.44 4.095 7.92 4.305 ;
      RECT 7.295 4.515 7.585 4.725 ;
      RECT 7.44 4.515 7.92 4.725 ;
      RECT 7.295 5.355 7.585 5.565 ;
      RECT 7.44 5.355 7.92 5.565 ;
      RECT 7.775 3.255 8.065 3.465 ;
      RECT 7.92 3.255 8.4 3.465 ;
      RECT 7.815 3.36 8.025 3.78 ;
      RECT 7.775 3.675 8.065 3.885 ;
      RECT 7.815 3.78 8.025 4.2 ;
      RECT 7.775 4.095 8.065 4.305 ;
      RECT 7.775 4.515 8.065 4.725 ;
      RECT 7.92 4.515 8.4 4.725 ;
      RECT 7.775 5.355 8.065 5.565 ;
      RECT 7.92 5.355 8.4 5.565 ;
      RECT 8.255 1.995 8.545 2.205 ;
      RECT 8.255 3.255 8.545 3.465 ;
      RECT 8.255 4.515 8.545 4.725 ;
      RECT 8.4 4.515 8.88 4.725 ;
      RECT 8.255 5.355 8.545 5.565 ;
      RECT 8.735 3.255 9.025 3.465 ;
      RECT 8.88 3.255 9.36 3.465 ;
      RECT 8.735 4.515 9.025 4.725 ;
      RECT 8.88 4.515 9.36 4.725 ;
      RECT 8.735 6.615 9.025 6.825 ;
      RECT 8.775 6.72 8.985 7.14 ;
      RECT 8.735 7.035 9.025 7.245 ;
      RECT 8.775 7.14 8.985 7.56 ;
      RECT 8.735 7.455 9.025 7.665 ;
      RECT 9.215 1.995 9.505 2.205 ;
      RECT 9.215 3.255 9.505 3.465 ;
      RECT 9.255 3.36 9.465 3.78 ;
      RECT 9.215 3.675 9.505 3.885 ;
      RECT 9.36 3.675 9.84 3.885 ;
      RECT 9.215 4.515 9.505 4.725 ;
      RECT 9.36 4.515 9.84 4.725 ;
      RECT 9.695 3.675 9.985 3.885 ;
      RECT 9.84 3.675 10.32 3.885 ;
      RECT 9.695 4.095 9.985 4.305 ;
      RECT 9.84 4.095 10.32 4.305 ;
      RECT 9.695 4.515 9.985 4.725 ;
      RECT 9.84 4.515 10.32 4.725 ;
      RECT 9.695 5.355 9.985 5.565 ;
      RECT 9.84 5.355 10.32 5.565 ;
      RECT 10.175 3.675 10.465 3.885 ;
      RECT 10.32 3.675 10.8 3.885 ;
      RECT 10.175 4.095 10.465 4.305 ;
      RECT 10.32 4.095 10.8 4.305 ;
      RECT 10.175 4.515 10.465 4.725 ;
      RECT 10.32 4.515 10.8 4.725 ;
      RECT 10.175 5.355 10.465 5.565 ;
      RECT 10.655 3.675 10.945 3.885 ;
      RECT 10.8 3.675 11.28 3.885 ;
      RECT 10.655 4.095 10.945 4.305 ;
      RECT 10.8 4.095 11.28 4.305 ;
      RECT 10.655 4.515 10.945 4.725 ;
      RECT 10.8 4.515 11.28 4.725 ;
      RECT 11.135 1.995 11.425 2.205 ;
      RECT 11.135 3.675 11.425 3.885 ;
      RECT 11.28 3.675 11.76 3.885 ;
      RECT 11.135 4.095 11.425 4.305 ;
      RECT 11.28 4.095 11.76 4.305 ;
      RECT 11.135 4.515 11.425 4.725 ;
      RECT 11.28 4.515 11.76 4.725 ;
      RECT 11.615 3.675 11.905 3.885 ;
      RECT 11.76 3.675 12.24 3.885 ;
      RECT 11.615 4.095 11.905 4.305 ;
      RECT 11.76 4.095 12.24 4.305 ;
      RECT 11.615 4.515 11.905 4.725 ;
      RECT 11.76 4.515 12.24 4.725 ;
      RECT 11.615 5.355 11.905 5.565 ;
      RECT 11.76 5.355 12.24 5.565 ;
      RECT 12.095 3.675 12.385 3.885 ;
      RECT 12.24 3.675 12.72 3.885 ;
      RECT 12.095 4.095 12.385 4.305 ;
      RECT 12.24 4.095 12.72 4.305 ;
      RECT 12.095 4.515 12.385 4.725 ;
      RECT 12.095 5.355 12.385 5.565 ;
      RECT 12.575 3.675 12.865 3.885 ;
      RECT 12.575 4.095 12.865 4.305 ;
      RECT 12.615 4.2 12.825 4.62 ;
      RECT 12.575 4.515 12.865 4.725 ;
      RECT 12.575 6.615 12.865 6.825 ;
      RECT 12.615 6.72 12.825 7.14 ;
      RECT 12.575 7.035 12.865 7.245 ;
      RECT 12.615 7.14 12.825 7.56 ;
      RECT 12.575 7.455 12.865 7.665 ;
    LAYER Metal2 ;
      RECT 2.54 1.955 2.74 3.925 ;
      RECT 3.5 1.955 3.7 5.605 ;
      RECT 3.98 4.475 4.18 6.865 ;
      RECT 4.46 1.955 4.66 3.505 ;
      RECT 5.42 1.955 5.62 5.605 ;
      RECT 5.9 5.315 6.1 6.865 ;
      RECT 6.38 1.955 6.58 3.505 ;
      RECT 6.86 4.055 7.06 6.865 ;
      RECT 8.3 1.955 8.5 3.505 ;
      RECT 8.78 3.215 8.98 6.865 ;
      RECT 9.26 1.955 9.46 3.505 ;
      RECT 10.22 3.635 10.42 5.605 ;
      RECT 10.7 3.215 10.9 6.865 ;
      RECT 11.18 1.955 11.38 4.345 ;
      RECT 12.14 1.955 12.34 3.505 ;
      RECT 12.14 4.475 12.34 5.605 ;
      RECT 12.62 4.475 12.82 6.865 ;
  END
END fscl2cmos

END LIBRARY
