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
        RECT 2.975 3.675 3.265 3.885 ;
        RECT 3.12 3.675 3.6 3.885 ;
        RECT 3.455 3.675 3.745 3.885 ;
        RECT 3.6 3.675 4.08 3.885 ;
        RECT 3.935 3.675 4.225 3.885 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.895 3.255 5.185 3.465 ;
        RECT 5.04 3.255 5.52 3.465 ;
        RECT 5.375 3.255 5.665 3.465 ;
        RECT 5.52 3.255 6 3.465 ;
        RECT 5.855 3.255 6.145 3.465 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.615 3.675 11.905 3.885 ;
        RECT 11.76 3.675 12.24 3.885 ;
        RECT 12.095 1.575 12.385 1.785 ;
        RECT 12.135 1.68 12.345 2.1 ;
        RECT 12.095 1.995 12.385 2.205 ;
        RECT 12.095 3.675 12.385 3.885 ;
        RECT 12.095 6.615 12.385 6.825 ;
        RECT 12.135 6.72 12.345 7.14 ;
        RECT 12.095 7.035 12.385 7.245 ;
        RECT 12.135 7.14 12.345 7.56 ;
        RECT 12.095 7.455 12.385 7.665 ;
        RECT 12.135 7.56 12.345 7.98 ;
        RECT 12.095 7.875 12.385 8.085 ;
        RECT 12.135 7.98 12.345 8.4 ;
        RECT 12.095 8.295 12.385 8.505 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 9.16 13.92 10.16 ;
        RECT 2.495 6.615 2.785 6.825 ;
        RECT 2.535 6.72 2.745 7.14 ;
        RECT 2.495 7.035 2.785 7.245 ;
        RECT 2.535 7.14 2.745 7.56 ;
        RECT 2.495 7.455 2.785 7.665 ;
        RECT 2.535 7.56 2.745 7.98 ;
        RECT 2.495 7.875 2.785 8.085 ;
        RECT 2.535 7.98 2.745 8.4 ;
        RECT 2.495 8.295 2.785 8.505 ;
        RECT 2.535 8.4 2.745 8.82 ;
        RECT 2.495 8.715 2.785 8.925 ;
        RECT 2.535 8.82 2.745 9.24 ;
        RECT 2.495 9.135 2.785 9.345 ;
        RECT 2.535 9.24 2.745 9.66 ;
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
      RECT 2.495 3.255 2.785 3.465 ;
      RECT 2.64 3.255 3.12 3.465 ;
      RECT 2.975 3.255 3.265 3.465 ;
      RECT 3.12 3.255 3.6 3.465 ;
      RECT 2.975 6.195 3.265 6.405 ;
      RECT 3.12 6.195 3.6 6.405 ;
      RECT 3.455 0.735 3.745 0.945 ;
      RECT 3.495 0.84 3.705 1.26 ;
      RECT 3.455 1.155 3.745 1.365 ;
      RECT 3.495 1.26 3.705 1.68 ;
      RECT 3.455 1.575 3.745 1.785 ;
      RECT 3.495 1.68 3.705 2.1 ;
      RECT 3.455 1.995 3.745 2.205 ;
      RECT 3.455 3.255 3.745 3.465 ;
      RECT 3.6 3.255 4.08 3.465 ;
      RECT 3.455 4.515 3.745 4.725 ;
      RECT 3.6 4.515 4.08 4.725 ;
      RECT 3.455 6.195 3.745 6.405 ;
      RECT 3.495 6.3 3.705 6.72 ;
      RECT 3.455 6.615 3.745 6.825 ;
      RECT 3.495 6.72 3.705 7.14 ;
      RECT 3.455 7.035 3.745 7.245 ;
      RECT 3.495 7.14 3.705 7.56 ;
      RECT 3.455 7.455 3.745 7.665 ;
      RECT 3.935 3.255 4.225 3.465 ;
      RECT 4.08 3.255 4.56 3.465 ;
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
      RECT 4.455 3.36 4.665 3.78 ;
      RECT 4.415 3.675 4.705 3.885 ;
      RECT 4.455 3.78 4.665 4.2 ;
      RECT 4.415 4.095 4.705 4.305 ;
      RECT 4.56 4.095 5.04 4.305 ;
      RECT 4.415 4.515 4.705 4.725 ;
      RECT 4.56 4.515 5.04 4.725 ;
      RECT 4.895 4.095 5.185 4.305 ;
      RECT 5.04 4.095 5.52 4.305 ;
      RECT 4.895 4.515 5.185 4.725 ;
      RECT 5.04 4.515 5.52 4.725 ;
      RECT 4.895 5.355 5.185 5.565 ;
      RECT 5.04 5.355 5.52 5.565 ;
      RECT 5.375 0.735 5.665 0.945 ;
      RECT 5.415 0.84 5.625 1.26 ;
      RECT 5.375 1.155 5.665 1.365 ;
      RECT 5.415 1.26 5.625 1.68 ;
      RECT 5.375 1.575 5.665 1.785 ;
      RECT 5.415 1.68 5.625 2.1 ;
      RECT 5.375 1.995 5.665 2.205 ;
      RECT 5.375 3.675 5.665 3.885 ;
      RECT 5.52 3.675 6 3.885 ;
      RECT 5.375 4.095 5.665 4.305 ;
      RECT 5.52 4.095 6 4.305 ;
      RECT 5.375 4.515 5.665 4.725 ;
      RECT 5.375 5.355 5.665 5.565 ;
      RECT 5.855 2.835 6.145 3.045 ;
      RECT 6 2.835 6.48 3.045 ;
      RECT 5.855 3.675 6.145 3.885 ;
      RECT 6 3.675 6.48 3.885 ;
      RECT 5.855 4.095 6.145 4.305 ;
      RECT 6 4.095 6.48 4.305 ;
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
      RECT 6.335 2.835 6.625 3.045 ;
      RECT 6.375 2.94 6.585 3.36 ;
      RECT 6.335 3.255 6.625 3.465 ;
      RECT 6.48 3.255 6.96 3.465 ;
      RECT 6.335 3.675 6.625 3.885 ;
      RECT 6.48 3.675 6.96 3.885 ;
      RECT 6.335 4.095 6.625 4.305 ;
      RECT 6.815 3.255 7.105 3.465 ;
      RECT 6.96 3.255 7.44 3.465 ;
      RECT 6.815 3.675 7.105 3.885 ;
      RECT 6.855 3.78 7.065 4.2 ;
      RECT 6.815 4.095 7.105 4.305 ;
      RECT 6.855 4.2 7.065 4.62 ;
      RECT 6.815 4.515 7.105 4.725 ;
      RECT 6.96 4.515 7.44 4.725 ;
      RECT 6.815 6.195 7.105 6.405 ;
      RECT 6.96 6.195 7.44 6.405 ;
      RECT 6.855 6.3 7.065 6.72 ;
      RECT 6.815 6.615 7.105 6.825 ;
      RECT 6.855 6.72 7.065 7.14 ;
      RECT 6.815 7.035 7.105 7.245 ;
      RECT 6.855 7.14 7.065 7.56 ;
      RECT 6.815 7.455 7.105 7.665 ;
      RECT 7.295 3.255 7.585 3.465 ;
      RECT 7.335 3.36 7.545 3.78 ;
      RECT 7.295 3.675 7.585 3.885 ;
      RECT 7.335 3.78 7.545 4.2 ;
      RECT 7.295 4.095 7.585 4.305 ;
      RECT 7.44 4.095 7.92 4.305 ;
      RECT 7.295 4.515 7.585 4.725 ;
      RECT 7.44 4.515 7.92 4.725 ;
      RECT 7.295 6.195 7.585 6.405 ;
      RECT 7.44 6.195 7.92 6.405 ;
      RECT 7.775 3.255 8.065 3.465 ;
      RECT 7.92 3.255 8.4 3.465 ;
      RECT 7.775 4.095 8.065 4.305 ;
      RECT 7.92 4.095 8.4 4.305 ;
      RECT 7.775 4.515 8.065 4.725 ;
      RECT 7.92 4.515 8.4 4.725 ;
      RECT 7.775 6.195 8.065 6.405 ;
      RECT 7.92 6.195 8.4 6.405 ;
      RECT 8.255 1.995 8.545 2.205 ;
      RECT 8.255 3.255 8.545 3.465 ;
      RECT 8.4 3.255 8.88 3.465 ;
      RECT 8.255 4.095 8.545 4.305 ;
      RECT 8.4 4.095 8.88 4.305 ;
      RECT 8.255 4.515 8.545 4.725 ;
      RECT 8.4 4.515 8.88 4.725 ;
      RECT 8.255 6.195 8.545 6.405 ;
      RECT 8.735 3.255 9.025 3.465 ;
      RECT 8.775 3.36 8.985 3.78 ;
      RECT 8.735 3.675 9.025 3.885 ;
      RECT 8.735 4.095 9.025 4.305 ;
      RECT 8.88 4.095 9.36 4.305 ;
      RECT 8.735 4.515 9.025 4.725 ;
      RECT 8.88 4.515 9.36 4.725 ;
      RECT 8.735 6.615 9.025 6.825 ;
      RECT 8.775 6.72 8.985 7.14 ;
      RECT 8.735 7.035 9.025 7.245 ;
      RECT 8.775 7.14 8.985 7.56 ;
      RECT 8.735 7.455 9.025 7.665 ;
      RECT 9.215 1.995 9.505 2.205 ;
      RECT 9.215 3.255 9.505 3.465 ;
      RECT 9.36 3.255 9.84 3.465 ;
      RECT 9.215 4.095 9.505 4.305 ;
      RECT 9.36 4.095 9.84 4.305 ;
      RECT 9.215 4.515 9.505 4.725 ;
      RECT 9.36 4.515 9.84 4.725 ;
      RECT 9.695 3.255 9.985 3.465 ;
      RECT 9.84 3.255 10.32 3.465 ;
      RECT 9.695 4.095 9.985 4.305 ;
      RECT 9.84 4.095 10.32 4.305 ;
      RECT 9.695 4.515 9.985 4.725 ;
      RECT 9.84 4.515 10.32 4.725 ;
      RECT 10.175 3.255 10.465 3.465 ;
      RECT 10.32 3.255 10.8 3.465 ;
      RECT 10.175 4.095 10.465 4.305 ;
      RECT 10.32 4.095 10.8 4.305 ;
      RECT 10.175 4.515 10.465 4.725 ;
      RECT 10.32 4.515 10.8 4.725 ;
      RECT 10.175 5.355 10.465 5.565 ;
      RECT 10.32 5.355 10.8 5.565 ;
      RECT 10.655 3.255 10.945 3.465 ;
      RECT 10.8 3.255 11.28 3.465 ;
      RECT 10.655 3.675 10.945 3.885 ;
      RECT 10.8 3.675 11.28 3.885 ;
      RECT 10.695 3.78 10.905 4.2 ;
      RECT 10.655 4.095 10.945 4.305 ;
      RECT 10.655 4.515 10.945 4.725 ;
      RECT 10.655 5.355 10.945 5.565 ;
      RECT 11.135 1.995 11.425 2.205 ;
      RECT 11.135 3.255 11.425 3.465 ;
      RECT 11.28 3.255 11.76 3.465 ;
      RECT 11.135 3.675 11.425 3.885 ;
      RECT 11.135 4.515 11.425 4.725 ;
      RECT 11.28 4.515 11.76 4.725 ;
      RECT 11.135 6.615 11.425 6.825 ;
      RECT 11.175 6.72 11.385 7.14 ;
      RECT 11.135 7.035 11.425 7.245 ;
      RECT 11.175 7.14 11.385 7.56 ;
      RECT 11.135 7.455 11.425 7.665 ;
      RECT 11.615 3.255 11.905 3.465 ;
      RECT 11.76 3.255 12.24 3.465 ;
      RECT 11.615 4.515 11.905 4.725 ;
      RECT 11.76 4.515 12.24 4.725 ;
      RECT 12.095 3.255 12.385 3.465 ;
      RECT 12.24 3.255 12.72 3.465 ;
      RECT 12.095 4.515 12.385 4.725 ;
      RECT 12.24 4.515 12.72 4.725 ;
      RECT 12.095 5.355 12.385 5.565 ;
      RECT 12.24 5.355 12.72 5.565 ;
      RECT 12.575 3.255 12.865 3.465 ;
      RECT 12.615 3.36 12.825 3.78 ;
      RECT 12.575 3.675 12.865 3.885 ;
      RECT 12.615 3.78 12.825 4.2 ;
      RECT 12.575 4.095 12.865 4.305 ;
      RECT 12.615 4.2 12.825 4.62 ;
      RECT 12.575 4.515 12.865 4.725 ;
      RECT 12.575 5.355 12.865 5.565 ;
    LAYER Metal2 ;
      RECT 2.54 1.955 2.74 3.505 ;
      RECT 3.5 1.955 3.7 6.445 ;
      RECT 4.46 1.955 4.66 3.505 ;
      RECT 5.42 1.955 5.62 3.925 ;
      RECT 5.42 4.475 5.62 5.605 ;
      RECT 5.9 2.795 6.1 6.865 ;
      RECT 6.38 1.955 6.58 4.345 ;
      RECT 6.86 4.475 7.06 6.445 ;
      RECT 8.3 1.955 8.5 3.505 ;
      RECT 8.78 3.635 8.98 6.865 ;
      RECT 9.26 1.955 9.46 3.505 ;
      RECT 10.7 4.475 10.9 5.605 ;
      RECT 11.18 1.955 11.38 3.925 ;
      RECT 11.18 4.475 11.38 6.865 ;
      RECT 12.14 1.955 12.34 6.865 ;
      RECT 12.62 4.475 12.82 5.605 ;
  END
END fscl2cmos

END LIBRARY
