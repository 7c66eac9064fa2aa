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
        RECT 1.055 4.095 1.345 4.305 ;
        RECT 1.2 4.095 1.68 4.305 ;
        RECT 1.535 4.095 1.825 4.305 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.855 6.72 7.065 6.965 ;
        RECT 3.455 0.735 3.745 0.945 ;
        RECT 3.495 0.84 3.705 1.26 ;
        RECT 3.455 1.155 3.745 1.365 ;
        RECT 3.495 1.26 3.705 1.68 ;
        RECT 3.455 1.575 3.745 1.785 ;
        RECT 3.495 1.68 3.705 2.1 ;
        RECT 3.455 1.995 3.745 2.205 ;
        RECT 3.455 2.835 3.745 3.045 ;
        RECT 3.6 2.835 4.08 3.045 ;
        RECT 3.935 2.835 4.225 3.045 ;
        RECT 4.08 2.835 4.56 3.045 ;
        RECT 4.415 2.835 4.705 3.045 ;
        RECT 4.56 2.835 5.04 3.045 ;
        RECT 4.895 2.835 5.185 3.045 ;
        RECT 5.04 2.835 5.52 3.045 ;
        RECT 5.375 0.735 5.665 0.945 ;
        RECT 5.415 0.84 5.625 1.26 ;
        RECT 5.375 1.155 5.665 1.365 ;
        RECT 5.415 1.26 5.625 1.68 ;
        RECT 5.375 1.575 5.665 1.785 ;
        RECT 5.415 1.68 5.625 2.1 ;
        RECT 5.375 1.995 5.665 2.205 ;
        RECT 5.375 2.835 5.665 3.045 ;
        RECT 5.375 6.195 5.665 6.405 ;
        RECT 5.52 6.195 6 6.405 ;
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
        RECT 6.335 6.195 6.625 6.405 ;
        RECT 6.48 6.195 6.96 6.405 ;
        RECT 6.815 6.195 7.105 6.405 ;
        RECT 6.855 6.3 7.065 6.72 ;
        RECT 6.815 6.615 7.105 6.825 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 6.72 0.825 6.965 ;
        RECT 0.615 1.855 0.825 2.1 ;
        RECT 0.575 1.995 0.865 2.205 ;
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
        RECT 0.72 8.715 1.2 8.925 ;
        RECT 1.055 8.715 1.345 8.925 ;
        RECT 1.2 8.715 1.68 8.925 ;
        RECT 1.535 8.715 1.825 8.925 ;
        RECT 1.68 8.715 2.16 8.925 ;
        RECT 2.015 8.715 2.305 8.925 ;
        RECT 2.16 8.715 2.64 8.925 ;
        RECT 2.495 8.715 2.785 8.925 ;
        RECT 2.64 8.715 3.12 8.925 ;
        RECT 2.975 6.195 3.265 6.405 ;
        RECT 3.015 6.3 3.225 6.72 ;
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
        RECT 2.055 6.72 2.265 6.965 ;
        RECT 11.655 1.855 11.865 2.1 ;
        RECT 1.535 6.195 1.825 6.405 ;
        RECT 1.68 6.195 2.16 6.405 ;
        RECT 2.015 6.195 2.305 6.405 ;
        RECT 2.055 6.3 2.265 6.72 ;
        RECT 2.015 6.615 2.305 6.825 ;
        RECT 7.295 6.195 7.585 6.405 ;
        RECT 7.44 6.195 7.92 6.405 ;
        RECT 7.775 6.195 8.065 6.405 ;
        RECT 7.92 6.195 8.4 6.405 ;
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
        RECT 8.255 6.195 8.545 6.405 ;
        RECT 8.295 6.3 8.505 6.72 ;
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
      RECT 1.575 1.855 1.785 2.1 ;
      RECT 1.055 2.835 1.345 3.045 ;
      RECT 1.2 2.835 1.68 3.045 ;
      RECT 1.095 2.94 1.305 3.36 ;
      RECT 1.055 3.255 1.345 3.465 ;
      RECT 1.095 3.36 1.305 3.78 ;
      RECT 1.055 3.675 1.345 3.885 ;
      RECT 1.2 3.675 1.68 3.885 ;
      RECT 1.535 1.995 1.825 2.205 ;
      RECT 1.535 2.835 1.825 3.045 ;
      RECT 1.68 2.835 2.16 3.045 ;
      RECT 1.535 3.675 1.825 3.885 ;
      RECT 1.68 3.675 2.16 3.885 ;
      RECT 2.015 2.835 2.305 3.045 ;
      RECT 2.16 2.835 2.64 3.045 ;
      RECT 2.015 3.675 2.305 3.885 ;
      RECT 2.16 3.675 2.64 3.885 ;
      RECT 2.495 0.735 2.785 0.945 ;
      RECT 2.535 0.84 2.745 1.26 ;
      RECT 2.495 1.155 2.785 1.365 ;
      RECT 2.535 1.26 2.745 1.68 ;
      RECT 2.495 1.575 2.785 1.785 ;
      RECT 2.535 1.68 2.745 2.1 ;
      RECT 2.495 1.995 2.785 2.205 ;
      RECT 2.495 2.835 2.785 3.045 ;
      RECT 2.495 3.675 2.785 3.885 ;
      RECT 2.535 3.78 2.745 4.2 ;
      RECT 2.495 4.095 2.785 4.305 ;
      RECT 2.535 4.2 2.745 4.62 ;
      RECT 2.495 4.515 2.785 4.725 ;
      RECT 2.495 5.355 2.785 5.565 ;
      RECT 2.64 5.355 3.12 5.565 ;
      RECT 2.975 3.675 3.265 3.885 ;
      RECT 3.12 3.675 3.6 3.885 ;
      RECT 2.975 5.355 3.265 5.565 ;
      RECT 3.12 5.355 3.6 5.565 ;
      RECT 3.455 3.675 3.745 3.885 ;
      RECT 3.6 3.675 4.08 3.885 ;
      RECT 3.455 4.095 3.745 4.305 ;
      RECT 3.6 4.095 4.08 4.305 ;
      RECT 3.455 5.355 3.745 5.565 ;
      RECT 3.935 3.675 4.225 3.885 ;
      RECT 4.08 3.675 4.56 3.885 ;
      RECT 3.935 4.095 4.225 4.305 ;
      RECT 4.08 4.095 4.56 4.305 ;
      RECT 4.415 0.735 4.705 0.945 ;
      RECT 4.455 0.84 4.665 1.26 ;
      RECT 4.415 1.155 4.705 1.365 ;
      RECT 4.455 1.26 4.665 1.68 ;
      RECT 4.415 1.575 4.705 1.785 ;
      RECT 4.455 1.68 4.665 2.1 ;
      RECT 4.415 1.995 4.705 2.205 ;
      RECT 4.415 3.675 4.705 3.885 ;
      RECT 4.56 3.675 5.04 3.885 ;
      RECT 4.415 4.095 4.705 4.305 ;
      RECT 4.56 4.095 5.04 4.305 ;
      RECT 4.895 3.675 5.185 3.885 ;
      RECT 5.04 3.675 5.52 3.885 ;
      RECT 4.895 4.095 5.185 4.305 ;
      RECT 5.04 4.095 5.52 4.305 ;
      RECT 5.375 3.675 5.665 3.885 ;
      RECT 5.52 3.675 6 3.885 ;
      RECT 5.375 4.095 5.665 4.305 ;
      RECT 5.52 4.095 6 4.305 ;
      RECT 5.855 3.675 6.145 3.885 ;
      RECT 6 3.675 6.48 3.885 ;
      RECT 5.855 4.095 6.145 4.305 ;
      RECT 6 4.095 6.48 4.305 ;
      RECT 6.335 0.735 6.625 0.945 ;
      RECT 6.375 0.84 6.585 1.26 ;
      RECT 6.335 1.155 6.625 1.365 ;
      RECT 6.375 1.26 6.585 1.68 ;
      RECT 6.335 1.575 6.625 1.785 ;
      RECT 6.375 1.68 6.585 2.1 ;
      RECT 6.335 1.995 6.625 2.205 ;
      RECT 6.335 3.675 6.625 3.885 ;
      RECT 6.48 3.675 6.96 3.885 ;
      RECT 6.335 4.095 6.625 4.305 ;
      RECT 6.815 2.835 7.105 3.045 ;
      RECT 6.96 2.835 7.44 3.045 ;
      RECT 6.855 2.94 7.065 3.36 ;
      RECT 6.815 3.255 7.105 3.465 ;
      RECT 6.855 3.36 7.065 3.78 ;
      RECT 6.815 3.675 7.105 3.885 ;
      RECT 7.295 2.835 7.585 3.045 ;
      RECT 7.44 2.835 7.92 3.045 ;
      RECT 7.775 2.835 8.065 3.045 ;
      RECT 7.92 2.835 8.4 3.045 ;
      RECT 8.255 2.835 8.545 3.045 ;
      RECT 8.4 2.835 8.88 3.045 ;
      RECT 8.735 2.835 9.025 3.045 ;
      RECT 8.88 2.835 9.36 3.045 ;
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
      RECT 0.62 1.955 0.82 6.865 ;
      RECT 1.58 1.955 1.78 3.085 ;
      RECT 2.06 4.895 2.26 6.445 ;
      RECT 2.54 1.955 2.74 3.085 ;
      RECT 2.54 4.475 2.74 5.605 ;
      RECT 3.5 1.955 3.7 3.085 ;
      RECT 3.5 4.055 3.7 5.605 ;
      RECT 4.46 1.955 4.66 4.345 ;
      RECT 5.42 1.955 5.62 6.445 ;
      RECT 6.38 1.955 6.58 4.345 ;
      RECT 7.34 4.895 7.54 6.445 ;
      RECT 9.26 1.955 9.46 6.865 ;
  END
END cmos2fscl

END LIBRARY
