# Written by dustack-gen from the cell's schematic and the row template
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buf_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN buf_x1 0 0 ;
  SIZE 8.16 BY 9.66 ;
  SYMMETRY X Y ;
  SITE dustack_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.975 3.255 3.265 3.465 ;
        RECT 3.12 3.255 3.6 3.465 ;
        RECT 3.455 3.255 3.745 3.465 ;
        RECT 3.6 3.255 4.08 3.465 ;
        RECT 3.935 3.255 4.225 3.465 ;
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
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.615 6.72 0.825 6.965 ;
        RECT 0.575 4.095 0.865 4.305 ;
        RECT 0.72 4.095 1.2 4.305 ;
        RECT 0.575 6.615 0.865 6.825 ;
        RECT 1.055 4.095 1.345 4.305 ;
        RECT 1.2 4.095 1.68 4.305 ;
        RECT 1.535 0.735 1.825 0.945 ;
        RECT 1.575 0.84 1.785 1.26 ;
        RECT 1.535 1.155 1.825 1.365 ;
        RECT 1.575 1.26 1.785 1.68 ;
        RECT 1.535 1.575 1.825 1.785 ;
        RECT 1.575 1.68 1.785 2.1 ;
        RECT 1.535 1.995 1.825 2.205 ;
        RECT 1.535 4.095 1.825 4.305 ;
        RECT 1.68 4.095 2.16 4.305 ;
        RECT 2.015 4.095 2.305 4.305 ;
        RECT 2.16 4.095 2.64 4.305 ;
        RECT 2.495 4.095 2.785 4.305 ;
        RECT 2.64 4.095 3.12 4.305 ;
        RECT 2.975 4.095 3.265 4.305 ;
        RECT 3.12 4.095 3.6 4.305 ;
        RECT 3.455 4.095 3.745 4.305 ;
        RECT 3.6 4.095 4.08 4.305 ;
        RECT 3.935 4.095 4.225 4.305 ;
        RECT 4.08 4.095 4.56 4.305 ;
        RECT 4.415 4.095 4.705 4.305 ;
        RECT 4.415 6.615 4.705 6.825 ;
        RECT 4.455 6.72 4.665 7.14 ;
        RECT 4.415 7.035 4.705 7.245 ;
        RECT 4.455 7.14 4.665 7.56 ;
        RECT 4.415 7.455 4.705 7.665 ;
        RECT 4.455 7.56 4.665 7.98 ;
        RECT 4.415 7.875 4.705 8.085 ;
        RECT 4.455 7.98 4.665 8.4 ;
        RECT 4.415 8.295 4.705 8.505 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.495 6.72 3.705 6.965 ;
        RECT 3.455 0.735 3.745 0.945 ;
        RECT 3.495 0.84 3.705 1.26 ;
        RECT 3.455 1.155 3.745 1.365 ;
        RECT 3.495 1.26 3.705 1.68 ;
        RECT 3.455 1.575 3.745 1.785 ;
        RECT 3.495 1.68 3.705 2.1 ;
        RECT 3.455 1.995 3.745 2.205 ;
        RECT 3.455 3.675 3.745 3.885 ;
        RECT 3.6 3.675 4.08 3.885 ;
        RECT 3.455 6.615 3.745 6.825 ;
        RECT 3.935 3.675 4.225 3.885 ;
        RECT 4.08 3.675 4.56 3.885 ;
        RECT 4.415 3.675 4.705 3.885 ;
        RECT 4.56 3.675 5.04 3.885 ;
        RECT 4.895 3.675 5.185 3.885 ;
        RECT 4.935 3.78 5.145 4.2 ;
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
        RECT 7.295 6.615 7.585 6.825 ;
        RECT 7.335 6.72 7.545 7.14 ;
        RECT 7.295 7.035 7.585 7.245 ;
        RECT 7.335 7.14 7.545 7.56 ;
        RECT 7.295 7.455 7.585 7.665 ;
        RECT 7.335 7.56 7.545 7.98 ;
        RECT 7.295 7.875 7.585 8.085 ;
        RECT 7.335 7.98 7.545 8.4 ;
        RECT 7.295 8.295 7.585 8.505 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 9.16 8.16 10.16 ;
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
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.5 8.16 0.5 ;
        RECT 0 4.935 8.16 5.145 ;
        RECT 2.055 6.72 2.265 6.965 ;
        RECT 2.055 6.72 2.265 6.965 ;
        RECT 1.095 5.04 1.305 5.46 ;
        RECT 1.055 5.355 1.345 5.565 ;
        RECT 2.055 5.04 2.265 5.46 ;
        RECT 2.015 5.355 2.305 5.565 ;
        RECT 2.16 5.355 2.64 5.565 ;
        RECT 2.015 6.615 2.305 6.825 ;
        RECT 2.535 5.04 2.745 5.46 ;
        RECT 2.495 5.355 2.785 5.565 ;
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
    END
  END VSS
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 2.415 8.16 2.625 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.775 8.16 5.985 ;
    END
  END VBP
  OBS
    LAYER Metal1 ;
      RECT 0.575 0.735 0.865 0.945 ;
      RECT 0.615 0.84 0.825 1.26 ;
      RECT 0.575 1.155 0.865 1.365 ;
      RECT 0.615 1.26 0.825 1.68 ;
      RECT 0.575 1.575 0.865 1.785 ;
      RECT 0.615 1.68 0.825 2.1 ;
      RECT 0.575 1.995 0.865 2.205 ;
      RECT 0.575 3.255 0.865 3.465 ;
      RECT 0.615 3.36 0.825 3.78 ;
      RECT 0.575 3.675 0.865 3.885 ;
      RECT 0.72 3.675 1.2 3.885 ;
      RECT 1.055 3.675 1.345 3.885 ;
      RECT 1.2 3.675 1.68 3.885 ;
      RECT 1.535 3.675 1.825 3.885 ;
      RECT 1.68 3.675 2.16 3.885 ;
      RECT 2.015 3.675 2.305 3.885 ;
      RECT 2.16 3.675 2.64 3.885 ;
      RECT 2.495 0.735 2.785 0.945 ;
      RECT 2.535 0.84 2.745 1.26 ;
      RECT 2.495 1.155 2.785 1.365 ;
      RECT 2.535 1.26 2.745 1.68 ;
      RECT 2.495 1.575 2.785 1.785 ;
      RECT 2.535 1.68 2.745 2.1 ;
      RECT 2.495 1.995 2.785 2.205 ;
      RECT 2.495 3.675 2.785 3.885 ;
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
      RECT 5.375 0.735 5.665 0.945 ;
      RECT 5.415 0.84 5.625 1.26 ;
      RECT 5.375 1.155 5.665 1.365 ;
      RECT 5.415 1.26 5.625 1.68 ;
      RECT 5.375 1.575 5.665 1.785 ;
      RECT 5.415 1.68 5.625 2.1 ;
      RECT 5.375 1.995 5.665 2.205 ;
      RECT 5.375 3.255 5.665 3.465 ;
      RECT 5.375 4.515 5.665 4.725 ;
    LAYER Metal2 ;
      RECT 0.62 1.955 0.82 3.505 ;
      RECT 0.62 4.055 0.82 6.865 ;
      RECT 1.58 1.955 1.78 4.345 ;
      RECT 2.06 5.315 2.26 6.865 ;
      RECT 2.54 1.955 2.74 4.765 ;
      RECT 3.5 1.955 3.7 6.865 ;
      RECT 4.46 1.955 4.66 3.505 ;
      RECT 4.46 4.055 4.66 6.865 ;
      RECT 5.42 1.955 5.62 4.765 ;
      RECT 7.34 4.055 7.54 6.865 ;
  END
END buf_x1

END LIBRARY
