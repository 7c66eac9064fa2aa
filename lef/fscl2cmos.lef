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
        RECT 9.695 3.675 9.985 3.885 ;
        RECT 9.84 3.675 10.32 3.885 ;
        RECT 10.175 1.575 10.465 1.785 ;
        RECT 10.215 1.68 10.425 2.1 ;
        RECT 10.175 1.995 10.465 2.205 ;
        RECT 10.175 3.675 10.465 3.885 ;
        RECT 10.32 3.675 10.8 3.885 ;
        RECT 10.655 3.675 10.945 3.885 ;
        RECT 10.655 6.615 10.945 6.825 ;
        RECT 10.695 6.72 10.905 7.14 ;
        RECT 10.655 7.035 10.945 7.245 ;
        RECT 10.695 7.14 10.905 7.56 ;
        RECT 10.655 7.455 10.945 7.665 ;
        RECT 10.695 7.56 10.905 7.98 ;
        RECT 10.655 7.875 10.945 8.085 ;
        RECT 10.695 7.98 10.905 8.4 ;
        RECT 10.655 8.295 10.945 8.505 ;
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
        RECT 5.855 6.615 6.145 6.825 ;
        RECT 5.895 6.72 6.105 7.14 ;
        RECT 5.855 7.035 6.145 7.245 ;
        RECT 5.895 7.14 6.105 7.56 ;
        RECT 5.855 7.455 6.145 7.665 ;
        RECT 5.895 7.56 6.105 7.98 ;
        RECT 5.855 7.875 6.145 8.085 ;
        RECT 5.895 7.98 6.105 8.4 ;
        RECT 5.855 8.295 6.145 8.505 ;
        RECT 5.895 8.4 6.105 8.82 ;
        RECT 5.855 8.715 6.145 8.925 ;
        RECT 5.895 8.82 6.105 9.24 ;
        RECT 5.855 9.135 6.145 9.345 ;
        RECT 5.895 9.24 6.105 9.66 ;
        RECT 8.735 6.615 9.025 6.825 ;
        RECT 8.775 6.72 8.985 7.14 ;
        RECT 8.735 7.035 9.025 7.245 ;
        RECT 8.775 7.14 8.985 7.56 ;
        RECT 8.735 7.455 9.025 7.665 ;
        RECT 8.775 7.56 8.985 7.98 ;
        RECT 8.735 7.875 9.025 8.085 ;
        RECT 8.775 7.98 8.985 8.4 ;
        RECT 8.735 8.295 9.025 8.505 ;
        RECT 8.775 8.4 8.985 8.82 ;
        RECT 8.735 8.715 9.025 8.925 ;
        RECT 8.775 8.82 8.985 9.24 ;
        RECT 8.735 9.135 9.025 9.345 ;
        RECT 8.775 9.24 8.985 9.66 ;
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
        RECT 8.295 1.855 8.505 2.1 ;
        RECT 12.135 1.855 12.345 2.1 ;
        RECT 12.135 1.855 12.345 2.1 ;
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
        RECT 9.255 0 9.465 0.42 ;
        RECT 9.215 0.315 9.505 0.525 ;
        RECT 9.255 0.42 9.465 0.84 ;
        RECT 9.215 0.735 9.505 0.945 ;
        RECT 9.255 0.84 9.465 1.26 ;
        RECT 9.215 1.155 9.505 1.365 ;
        RECT 9.255 1.26 9.465 1.68 ;
        RECT 9.215 1.575 9.505 1.785 ;
        RECT 9.255 1.68 9.465 2.1 ;
        RECT 9.215 1.995 9.505 2.205 ;
        RECT 12.135 0 12.345 0.42 ;
        RECT 12.095 0.315 12.385 0.525 ;
        RECT 12.135 0.42 12.345 0.84 ;
        RECT 12.095 0.735 12.385 0.945 ;
        RECT 12.135 0.84 12.345 1.26 ;
        RECT 12.095 1.155 12.385 1.365 ;
        RECT 12.135 1.26 12.345 1.68 ;
        RECT 12.095 1.575 12.385 1.785 ;
        RECT 12.135 1.68 12.345 2.1 ;
        RECT 12.095 1.995 12.385 2.205 ;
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
      RECT 7.335 1.855 7.545 2.1 ;
      RECT 11.175 1.855 11.385 2.1 ;
      RECT 13.095 1.855 13.305 2.1 ;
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
      RECT 2.975 5.355 3.265 5.565 ;
      RECT 3.12 5.355 3.6 5.565 ;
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
      RECT 3.455 5.355 3.745 5.565 ;
      RECT 3.935 3.255 4.225 3.465 ;
      RECT 4.08 3.255 4.56 3.465 ;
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
      RECT 4.415 2.835 4.705 3.045 ;
      RECT 4.56 2.835 5.04 3.045 ;
      RECT 4.455 2.94 4.665 3.36 ;
      RECT 4.415 3.255 4.705 3.465 ;
      RECT 4.415 4.515 4.705 4.725 ;
      RECT 4.56 4.515 5.04 4.725 ;
      RECT 4.895 2.835 5.185 3.045 ;
      RECT 5.04 2.835 5.52 3.045 ;
      RECT 4.895 4.095 5.185 4.305 ;
      RECT 5.04 4.095 5.52 4.305 ;
      RECT 4.895 4.515 5.185 4.725 ;
      RECT 5.04 4.515 5.52 4.725 ;
      RECT 4.895 5.355 5.185 5.565 ;
      RECT 5.04 5.355 5.52 5.565 ;
      RECT 4.895 6.615 5.185 6.825 ;
      RECT 4.935 6.72 5.145 7.14 ;
      RECT 4.895 7.035 5.185 7.245 ;
      RECT 4.935 7.14 5.145 7.56 ;
      RECT 4.895 7.455 5.185 7.665 ;
      RECT 5.375 0.735 5.665 0.945 ;
      RECT 5.415 0.84 5.625 1.26 ;
      RECT 5.375 1.155 5.665 1.365 ;
      RECT 5.415 1.26 5.625 1.68 ;
      RECT 5.375 1.575 5.665 1.785 ;
      RECT 5.415 1.68 5.625 2.1 ;
      RECT 5.375 1.995 5.665 2.205 ;
      RECT 5.375 2.835 5.665 3.045 ;
      RECT 5.52 2.835 6 3.045 ;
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
      RECT 5.855 5.355 6.145 5.565 ;
      RECT 6 5.355 6.48 5.565 ;
      RECT 6.335 0.735 6.625 0.945 ;
      RECT 6.375 0.84 6.585 1.26 ;
      RECT 6.335 1.155 6.625 1.365 ;
      RECT 6.375 1.26 6.585 1.68 ;
      RECT 6.335 1.575 6.625 1.785 ;
      RECT 6.375 1.68 6.585 2.1 ;
      RECT 6.335 1.995 6.625 2.205 ;
      RECT 6.335 2.835 6.625 3.045 ;
      RECT 6.335 3.675 6.625 3.885 ;
      RECT 6.48 3.675 6.96 3.885 ;
      RECT 6.335 4.095 6.625 4.305 ;
      RECT 6.48 4.095 6.96 4.305 ;
      RECT 6.335 5.355 6.625 5.565 ;
      RECT 6.815 3.675 7.105 3.885 ;
      RECT 6.96 3.675 7.44 3.885 ;
      RECT 6.815 4.095 7.105 4.305 ;
      RECT 6.96 4.095 7.44 4.305 ;
      RECT 6.815 4.515 7.105 4.725 ;
      RECT 6.96 4.515 7.44 4.725 ;
      RECT 6.815 6.615 7.105 6.825 ;
      RECT 6.855 6.72 7.065 7.14 ;
      RECT 6.815 7.035 7.105 7.245 ;
      RECT 6.855 7.14 7.065 7.56 ;
      RECT 6.815 7.455 7.105 7.665 ;
      RECT 7.295 1.995 7.585 2.205 ;
      RECT 7.295 3.675 7.585 3.885 ;
      RECT 7.44 3.675 7.92 3.885 ;
      RECT 7.295 4.095 7.585 4.305 ;
      RECT 7.44 4.095 7.92 4.305 ;
      RECT 7.295 4.515 7.585 4.725 ;
      RECT 7.44 4.515 7.92 4.725 ;
      RECT 7.775 3.675 8.065 3.885 ;
      RECT 7.775 4.095 8.065 4.305 ;
      RECT 7.92 4.095 8.4 4.305 ;
      RECT 7.775 4.515 8.065 4.725 ;
      RECT 7.775 6.195 8.065 6.405 ;
      RECT 7.92 6.195 8.4 6.405 ;
      RECT 7.815 6.3 8.025 6.72 ;
      RECT 7.775 6.615 8.065 6.825 ;
      RECT 7.815 6.72 8.025 7.14 ;
      RECT 7.775 7.035 8.065 7.245 ;
      RECT 7.815 7.14 8.025 7.56 ;
      RECT 7.775 7.455 8.065 7.665 ;
      RECT 8.255 4.095 8.545 4.305 ;
      RECT 8.4 4.095 8.88 4.305 ;
      RECT 8.255 6.195 8.545 6.405 ;
      RECT 8.4 6.195 8.88 6.405 ;
      RECT 8.735 4.095 9.025 4.305 ;
      RECT 8.88 4.095 9.36 4.305 ;
      RECT 8.735 6.195 9.025 6.405 ;
      RECT 8.88 6.195 9.36 6.405 ;
      RECT 9.215 4.095 9.505 4.305 ;
      RECT 9.36 4.095 9.84 4.305 ;
      RECT 9.215 6.195 9.505 6.405 ;
      RECT 9.695 4.095 9.985 4.305 ;
      RECT 9.84 4.095 10.32 4.305 ;
      RECT 9.695 4.515 9.985 4.725 ;
      RECT 9.84 4.515 10.32 4.725 ;
      RECT 9.695 6.615 9.985 6.825 ;
      RECT 9.735 6.72 9.945 7.14 ;
      RECT 9.695 7.035 9.985 7.245 ;
      RECT 9.735 7.14 9.945 7.56 ;
      RECT 9.695 7.455 9.985 7.665 ;
      RECT 10.175 4.095 10.465 4.305 ;
      RECT 10.32 4.095 10.8 4.305 ;
      RECT 10.175 4.515 10.465 4.725 ;
      RECT 10.32 4.515 10.8 4.725 ;
      RECT 10.655 4.095 10.945 4.305 ;
      RECT 10.8 4.095 11.28 4.305 ;
      RECT 10.655 4.515 10.945 4.725 ;
      RECT 10.8 4.515 11.28 4.725 ;
      RECT 10.655 5.355 10.945 5.565 ;
      RECT 10.8 5.355 11.28 5.565 ;
      RECT 11.135 1.995 11.425 2.205 ;
      RECT 11.135 3.255 11.425 3.465 ;
      RECT 11.175 3.36 11.385 3.78 ;
      RECT 11.135 3.675 11.425 3.885 ;
      RECT 11.175 3.78 11.385 4.2 ;
      RECT 11.135 4.095 11.425 4.305 ;
      RECT 11.28 4.095 11.76 4.305 ;
      RECT 11.135 4.515 11.425 4.725 ;
      RECT 11.28 4.515 11.76 4.725 ;
      RECT 11.135 5.355 11.425 5.565 ;
      RECT 11.615 4.095 11.905 4.305 ;
      RECT 11.76 4.095 12.24 4.305 ;
      RECT 11.615 4.515 11.905 4.725 ;
      RECT 11.76 4.515 12.24 4.725 ;
      RECT 12.095 4.095 12.385 4.305 ;
      RECT 12.24 4.095 12.72 4.305 ;
      RECT 12.095 4.515 12.385 4.725 ;
      RECT 12.24 4.515 12.72 4.725 ;
      RECT 12.575 4.095 12.865 4.305 ;
      RECT 12.575 4.515 12.865 4.725 ;
      RECT 12.72 4.515 13.2 4.725 ;
      RECT 13.055 1.995 13.345 2.205 ;
      RECT 13.055 3.255 13.345 3.465 ;
      RECT 13.095 3.36 13.305 3.78 ;
      RECT 13.055 3.675 13.345 3.885 ;
      RECT 13.095 3.78 13.305 4.2 ;
      RECT 13.055 4.095 13.345 4.305 ;
      RECT 13.095 4.2 13.305 4.62 ;
      RECT 13.055 4.515 13.345 4.725 ;
    LAYER Metal2 ;
      RECT 2.54 1.955 2.74 3.505 ;
      RECT 3.5 1.955 3.7 5.605 ;
      RECT 3.98 4.475 4.18 6.865 ;
      RECT 4.46 1.955 4.66 3.085 ;
      RECT 4.94 4.055 5.14 6.865 ;
      RECT 5.42 1.955 5.62 3.925 ;
      RECT 5.42 4.475 5.62 5.605 ;
      RECT 6.38 1.955 6.58 3.085 ;
      RECT 6.38 3.635 6.58 5.605 ;
      RECT 6.86 4.475 7.06 6.865 ;
      RECT 7.34 1.955 7.54 4.765 ;
      RECT 7.82 3.635 8.02 6.445 ;
      RECT 9.74 4.475 9.94 6.865 ;
      RECT 10.22 1.955 10.42 3.925 ;
      RECT 10.7 3.635 10.9 6.865 ;
      RECT 11.18 1.955 11.38 3.505 ;
      RECT 11.18 4.475 11.38 5.605 ;
      RECT 13.1 1.955 13.3 3.505 ;
  END
END fscl2cmos

END LIBRARY
