# Written by dustack-gen from the cell's schematic and the row template
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cmos2fscl
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN cmos2fscl 0 0 ;
  SIZE 12.48 BY 9.66 ;
  SYMMETRY X Y ;
  SITE dustack_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.055 2.835 1.345 3.045 ;
        RECT 1.095 2.94 1.305 3.36 ;
        RECT 1.055 3.255 1.345 3.465 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.855 6.72 7.065 6.965 ;
        RECT 5.375 0.735 5.665 0.945 ;
        RECT 5.415 0.84 5.625 1.26 ;
        RECT 5.375 1.155 5.665 1.365 ;
        RECT 5.415 1.26 5.625 1.68 ;
        RECT 5.375 1.575 5.665 1.785 ;
        RECT 5.415 1.68 5.625 2.1 ;
        RECT 5.375 1.995 5.665 2.205 ;
        RECT 5.375 2.835 5.665 3.045 ;
        RECT 5.52 2.835 6 3.045 ;
        RECT 5.375 6.195 5.665 6.405 ;
        RECT 5.52 6.195 6 6.405 ;
        RECT 5.855 2.835 6.145 3.045 ;
        RECT 6 2.835 6.48 3.045 ;
        RECT 5.855 6.195 6.145 6.405 ;
        RECT 6 6.195 6.48 6.405 ;
        RECT 5.895 6.3 6.105 6.72 ;
        RECT 5.855 6.615 6.145 6.825 ;
        RECT 5.895 6.72 6.105 7.14 ;
        RECT 5.855 7.035 6.145 7.245 ;
        RECT 5.895 7.14 6.105 7.56 ;
        RECT 5.855 7.455 6.145 7.665 ;
        RECT 5.895 7.56 6.105 7.98 ;
        RECT 5.855 7.875 6.145 8.085 ;
        RECT 5.895 7.98 6.105 8.4 ;
        RECT 5.855 8.295 6.145 8.505 ;
        RECT 6.335 2.835 6.625 3.045 ;
        RECT 6.48 2.835 6.96 3.045 ;
        RECT 6.335 6.195 6.625 6.405 ;
        RECT 6.48 6.195 6.96 6.405 ;
        RECT 6.815 2.835 7.105 3.045 ;
        RECT 6.96 2.835 7.44 3.045 ;
        RECT 6.815 6.195 7.105 6.405 ;
        RECT 6.855 6.3 7.065 6.72 ;
        RECT 6.815 6.615 7.105 6.825 ;
        RECT 7.295 0.735 7.585 0.945 ;
        RECT 7.335 0.84 7.545 1.26 ;
        RECT 7.295 1.155 7.585 1.365 ;
        RECT 7.335 1.26 7.545 1.68 ;
        RECT 7.295 1.575 7.585 1.785 ;
        RECT 7.335 1.68 7.545 2.1 ;
        RECT 7.295 1.995 7.585 2.205 ;
        RECT 7.295 2.835 7.585 3.045 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.055 6.72 2.265 6.965 ;
        RECT 1.575 1.855 1.785 2.1 ;
        RECT 1.055 4.095 1.345 4.305 ;
        RECT 1.2 4.095 1.68 4.305 ;
        RECT 1.535 1.995 1.825 2.205 ;
        RECT 1.535 2.835 1.825 3.045 ;
        RECT 1.575 2.94 1.785 3.36 ;
        RECT 1.535 3.255 1.825 3.465 ;
        RECT 1.68 3.255 2.16 3.465 ;
        RECT 1.535 4.095 1.825 4.305 ;
        RECT 1.68 4.095 2.16 4.305 ;
        RECT 2.015 3.255 2.305 3.465 ;
        RECT 2.015 4.095 2.305 4.305 ;
        RECT 2.015 6.615 2.305 6.825 ;
        RECT 2.055 6.72 2.265 7.14 ;
        RECT 2.015 7.035 2.305 7.245 ;
        RECT 2.055 7.14 2.265 7.56 ;
        RECT 2.015 7.455 2.305 7.665 ;
        RECT 2.055 7.56 2.265 7.98 ;
        RECT 2.015 7.875 2.305 8.085 ;
        RECT 2.055 7.98 2.265 8.4 ;
        RECT 2.015 8.295 2.305 8.505 ;
        RECT 2.055 8.4 2.265 8.82 ;
        RECT 2.015 8.715 2.305 8.925 ;
        RECT 2.16 8.715 2.64 8.925 ;
        RECT 2.495 8.715 2.785 8.925 ;
        RECT 2.64 8.715 3.12 8.925 ;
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
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 9.16 12.48 10.16 ;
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
        RECT 0 -0.5 12.48 0.5 ;
        RECT 0 4.935 12.48 5.145 ;
        RECT 8.295 6.72 8.505 6.965 ;
        RECT 0.615 6.72 0.825 6.965 ;
        RECT 11.655 1.855 11.865 2.1 ;
        RECT 0.095 6.195 0.385 6.405 ;
        RECT 0.24 6.195 0.72 6.405 ;
        RECT 0.575 6.195 0.865 6.405 ;
        RECT 0.72 6.195 1.2 6.405 ;
        RECT 0.615 6.3 0.825 6.72 ;
        RECT 0.575 6.615 0.865 6.825 ;
        RECT 1.055 6.195 1.345 6.405 ;
        RECT 2.535 0 2.745 0.42 ;
        RECT 2.495 0.315 2.785 0.525 ;
        RECT 2.535 0.42 2.745 0.84 ;
        RECT 2.495 0.735 2.785 0.945 ;
        RECT 2.535 0.84 2.745 1.26 ;
        RECT 2.495 1.155 2.785 1.365 ;
        RECT 2.535 1.26 2.745 1.68 ;
        RECT 2.495 1.575 2.785 1.785 ;
        RECT 2.535 1.68 2.745 2.1 ;
        RECT 2.495 1.995 2.785 2.205 ;
        RECT 7.815 5.04 8.025 5.46 ;
        RECT 7.775 5.355 8.065 5.565 ;
        RECT 7.92 5.355 8.4 5.565 ;
        RECT 8.295 5.04 8.505 5.46 ;
        RECT 8.255 5.355 8.545 5.565 ;
        RECT 8.255 6.615 8.545 6.825 ;
        RECT 11.655 0 11.865 0.42 ;
        RECT 11.615 0.315 11.905 0.525 ;
        RECT 11.655 0.42 11.865 0.84 ;
        RECT 11.615 0.735 11.905 0.945 ;
        RECT 11.655 0.84 11.865 1.26 ;
        RECT 11.615 1.155 11.905 1.365 ;
        RECT 11.655 1.26 11.865 1.68 ;
        RECT 11.615 1.575 11.905 1.785 ;
        RECT 11.655 1.68 11.865 2.1 ;
        RECT 11.615 1.995 11.905 2.205 ;
    END
  END VSS
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 2.415 12.48 2.625 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.775 12.48 5.985 ;
    END
  END VBP
  OBS
    LAYER Metal1 ;
      RECT 9.255 1.855 9.465 2.1 ;
      RECT 0.615 1.855 0.825 2.1 ;
      RECT 0.575 1.995 0.865 2.205 ;
      RECT 0.575 2.835 0.865 3.045 ;
      RECT 0.615 2.94 0.825 3.36 ;
      RECT 0.575 3.255 0.865 3.465 ;
      RECT 0.615 3.36 0.825 3.78 ;
      RECT 0.575 3.675 0.865 3.885 ;
      RECT 0.72 3.675 1.2 3.885 ;
      RECT 1.055 3.675 1.345 3.885 ;
      RECT 1.2 3.675 1.68 3.885 ;
      RECT 1.535 3.675 1.825 3.885 ;
      RECT 1.535 5.355 1.825 5.565 ;
      RECT 1.68 5.355 2.16 5.565 ;
      RECT 2.015 5.355 2.305 5.565 ;
      RECT 2.16 5.355 2.64 5.565 ;
      RECT 2.495 3.675 2.785 3.885 ;
      RECT 2.64 3.675 3.12 3.885 ;
      RECT 2.495 4.515 2.785 4.725 ;
      RECT 2.64 4.515 3.12 4.725 ;
      RECT 2.495 5.355 2.785 5.565 ;
      RECT 2.64 5.355 3.12 5.565 ;
      RECT 2.975 3.675 3.265 3.885 ;
      RECT 3.12 3.675 3.6 3.885 ;
      RECT 2.975 4.515 3.265 4.725 ;
      RECT 2.975 5.355 3.265 5.565 ;
      RECT 3.455 3.675 3.745 3.885 ;
      RECT 3.6 3.675 4.08 3.885 ;
      RECT 3.935 2.835 4.225 3.045 ;
      RECT 4.08 2.835 4.56 3.045 ;
      RECT 3.975 2.94 4.185 3.36 ;
      RECT 3.935 3.255 4.225 3.465 ;
      RECT 3.975 3.36 4.185 3.78 ;
      RECT 3.935 3.675 4.225 3.885 ;
      RECT 3.975 3.78 4.185 4.2 ;
      RECT 3.935 4.095 4.225 4.305 ;
      RECT 4.08 4.095 4.56 4.305 ;
      RECT 4.415 0.735 4.705 0.945 ;
      RECT 4.455 0.84 4.665 1.26 ;
      RECT 4.415 1.155 4.705 1.365 ;
      RECT 4.455 1.26 4.665 1.68 ;
      RECT 4.415 1.575 4.705 1.785 ;
      RECT 4.455 1.68 4.665 2.1 ;
      RECT 4.415 1.995 4.705 2.205 ;
      RECT 4.415 2.835 4.705 3.045 ;
      RECT 4.415 4.095 4.705 4.305 ;
      RECT 4.455 4.2 4.665 4.62 ;
      RECT 4.415 4.515 4.705 4.725 ;
      RECT 4.56 4.515 5.04 4.725 ;
      RECT 4.895 3.675 5.185 3.885 ;
      RECT 5.04 3.675 5.52 3.885 ;
      RECT 4.895 4.515 5.185 4.725 ;
      RECT 5.04 4.515 5.52 4.725 ;
      RECT 5.375 3.675 5.665 3.885 ;
      RECT 5.52 3.675 6 3.885 ;
      RECT 5.375 4.515 5.665 4.725 ;
      RECT 5.52 4.515 6 4.725 ;
      RECT 5.855 3.675 6.145 3.885 ;
      RECT 6 3.675 6.48 3.885 ;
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
      RECT 6.335 3.675 6.625 3.885 ;
      RECT 6.48 3.675 6.96 3.885 ;
      RECT 6.335 4.515 6.625 4.725 ;
      RECT 6.815 3.255 7.105 3.465 ;
      RECT 6.96 3.255 7.44 3.465 ;
      RECT 6.815 3.675 7.105 3.885 ;
      RECT 6.96 3.675 7.44 3.885 ;
      RECT 7.295 3.255 7.585 3.465 ;
      RECT 7.44 3.255 7.92 3.465 ;
      RECT 7.295 3.675 7.585 3.885 ;
      RECT 7.44 3.675 7.92 3.885 ;
      RECT 7.775 3.255 8.065 3.465 ;
      RECT 7.92 3.255 8.4 3.465 ;
      RECT 7.775 3.675 8.065 3.885 ;
      RECT 7.92 3.675 8.4 3.885 ;
      RECT 8.255 0.735 8.545 0.945 ;
      RECT 8.295 0.84 8.505 1.26 ;
      RECT 8.255 1.155 8.545 1.365 ;
      RECT 8.295 1.26 8.505 1.68 ;
      RECT 8.255 1.575 8.545 1.785 ;
      RECT 8.295 1.68 8.505 2.1 ;
      RECT 8.255 1.995 8.545 2.205 ;
      RECT 8.255 3.255 8.545 3.465 ;
      RECT 8.255 3.675 8.545 3.885 ;
      RECT 8.4 3.675 8.88 3.885 ;
      RECT 8.735 2.835 9.025 3.045 ;
      RECT 8.88 2.835 9.36 3.045 ;
      RECT 8.775 2.94 8.985 3.36 ;
      RECT 8.735 3.255 9.025 3.465 ;
      RECT 8.775 3.36 8.985 3.78 ;
      RECT 8.735 3.675 9.025 3.885 ;
      RECT 9.215 1.995 9.505 2.205 ;
      RECT 9.215 2.835 9.505 3.045 ;
      RECT 9.36 2.835 9.84 3.045 ;
      RECT 9.215 5.355 9.505 5.565 ;
      RECT 9.36 5.355 9.84 5.565 ;
      RECT 9.215 6.615 9.505 6.825 ;
      RECT 9.255 6.72 9.465 7.14 ;
      RECT 9.215 7.035 9.505 7.245 ;
      RECT 9.255 7.14 9.465 7.56 ;
      RECT 9.215 7.455 9.505 7.665 ;
      RECT 9.695 2.835 9.985 3.045 ;
      RECT 9.695 5.355 9.985 5.565 ;
    LAYER Metal2 ;
      RECT 0.14 4.895 0.34 6.445 ;
      RECT 0.62 1.955 0.82 3.085 ;
      RECT 1.58 1.955 1.78 3.085 ;
      RECT 1.58 3.635 1.78 5.605 ;
      RECT 2.06 3.215 2.26 6.865 ;
      RECT 2.54 3.635 2.74 4.765 ;
      RECT 3.02 4.475 3.22 5.605 ;
      RECT 4.46 1.955 4.66 3.085 ;
      RECT 5.42 1.955 5.62 6.445 ;
      RECT 6.38 1.955 6.58 4.765 ;
      RECT 7.34 1.955 7.54 3.085 ;
      RECT 8.3 1.955 8.5 3.505 ;
      RECT 8.3 5.315 8.5 6.865 ;
      RECT 9.26 1.955 9.46 6.865 ;
  END
END cmos2fscl

END LIBRARY
