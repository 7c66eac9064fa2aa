# Written by dustack-gen from the cell's schematic and the row template
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO and2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN and2_x1 0 0 ;
  SIZE 17.76 BY 9.66 ;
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
        RECT 6.815 3.255 7.105 3.465 ;
        RECT 6.96 3.255 7.44 3.465 ;
        RECT 7.295 3.255 7.585 3.465 ;
        RECT 7.44 3.255 7.92 3.465 ;
        RECT 7.775 3.255 8.065 3.465 ;
        RECT 7.92 3.255 8.4 3.465 ;
        RECT 8.255 3.255 8.545 3.465 ;
        RECT 8.4 3.255 8.88 3.465 ;
        RECT 8.735 3.255 9.025 3.465 ;
    END
  END B
  PIN B_N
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
    END
  END B_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.575 6.72 1.785 6.965 ;
        RECT 1.535 0.735 1.825 0.945 ;
        RECT 1.575 0.84 1.785 1.26 ;
        RECT 1.535 1.155 1.825 1.365 ;
        RECT 1.575 1.26 1.785 1.68 ;
        RECT 1.535 1.575 1.825 1.785 ;
        RECT 1.575 1.68 1.785 2.1 ;
        RECT 1.535 1.995 1.825 2.205 ;
        RECT 1.535 3.675 1.825 3.885 ;
        RECT 1.68 3.675 2.16 3.885 ;
        RECT 1.535 6.615 1.825 6.825 ;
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
        RECT 5.375 6.615 5.665 6.825 ;
        RECT 5.415 6.72 5.625 7.14 ;
        RECT 5.375 7.035 5.665 7.245 ;
        RECT 5.415 7.14 5.625 7.56 ;
        RECT 5.375 7.455 5.665 7.665 ;
        RECT 5.415 7.56 5.625 7.98 ;
        RECT 5.375 7.875 5.665 8.085 ;
        RECT 5.415 7.98 5.625 8.4 ;
        RECT 5.375 8.295 5.665 8.505 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 14.055 6.72 14.265 6.965 ;
        RECT 10.175 0.735 10.465 0.945 ;
        RECT 10.215 0.84 10.425 1.26 ;
        RECT 10.175 1.155 10.465 1.365 ;
        RECT 10.215 1.26 10.425 1.68 ;
        RECT 10.175 1.575 10.465 1.785 ;
        RECT 10.215 1.68 10.425 2.1 ;
        RECT 10.175 1.995 10.465 2.205 ;
        RECT 10.175 3.675 10.465 3.885 ;
        RECT 10.32 3.675 10.8 3.885 ;
        RECT 10.655 3.675 10.945 3.885 ;
        RECT 10.8 3.675 11.28 3.885 ;
        RECT 11.135 3.675 11.425 3.885 ;
        RECT 11.28 3.675 11.76 3.885 ;
        RECT 11.615 3.675 11.905 3.885 ;
        RECT 11.76 3.675 12.24 3.885 ;
        RECT 12.095 0.735 12.385 0.945 ;
        RECT 12.135 0.84 12.345 1.26 ;
        RECT 12.095 1.155 12.385 1.365 ;
        RECT 12.135 1.26 12.345 1.68 ;
        RECT 12.095 1.575 12.385 1.785 ;
        RECT 12.135 1.68 12.345 2.1 ;
        RECT 12.095 1.995 12.385 2.205 ;
        RECT 12.095 3.255 12.385 3.465 ;
        RECT 12.24 3.255 12.72 3.465 ;
        RECT 12.135 3.36 12.345 3.78 ;
        RECT 12.095 3.675 12.385 3.885 ;
        RECT 12.575 3.255 12.865 3.465 ;
        RECT 12.72 3.255 13.2 3.465 ;
        RECT 12.575 6.615 12.865 6.825 ;
        RECT 12.615 6.72 12.825 7.14 ;
        RECT 12.575 7.035 12.865 7.245 ;
        RECT 12.615 7.14 12.825 7.56 ;
        RECT 12.575 7.455 12.865 7.665 ;
        RECT 12.615 7.56 12.825 7.98 ;
        RECT 12.575 7.875 12.865 8.085 ;
        RECT 12.615 7.98 12.825 8.4 ;
        RECT 12.575 8.295 12.865 8.505 ;
        RECT 13.055 3.255 13.345 3.465 ;
        RECT 13.2 3.255 13.68 3.465 ;
        RECT 13.535 3.255 13.825 3.465 ;
        RECT 13.68 3.255 14.16 3.465 ;
        RECT 14.015 0.735 14.305 0.945 ;
        RECT 14.055 0.84 14.265 1.26 ;
        RECT 14.015 1.155 14.305 1.365 ;
        RECT 14.055 1.26 14.265 1.68 ;
        RECT 14.015 1.575 14.305 1.785 ;
        RECT 14.055 1.68 14.265 2.1 ;
        RECT 14.015 1.995 14.305 2.205 ;
        RECT 14.015 3.255 14.305 3.465 ;
        RECT 14.015 6.615 14.305 6.825 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 9.16 17.76 10.16 ;
        RECT 3.935 6.615 4.225 6.825 ;
        RECT 3.975 6.72 4.185 7.14 ;
        RECT 3.935 7.035 4.225 7.245 ;
        RECT 3.975 7.14 4.185 7.56 ;
        RECT 3.935 7.455 4.225 7.665 ;
        RECT 3.975 7.56 4.185 7.98 ;
        RECT 3.935 7.875 4.225 8.085 ;
        RECT 3.975 7.98 4.185 8.4 ;
        RECT 3.935 8.295 4.225 8.505 ;
        RECT 3.975 8.4 4.185 8.82 ;
        RECT 3.935 8.715 4.225 8.925 ;
        RECT 3.975 8.82 4.185 9.24 ;
        RECT 3.935 9.135 4.225 9.345 ;
        RECT 3.975 9.24 4.185 9.66 ;
        RECT 11.135 6.615 11.425 6.825 ;
        RECT 11.175 6.72 11.385 7.14 ;
        RECT 11.135 7.035 11.425 7.245 ;
        RECT 11.175 7.14 11.385 7.56 ;
        RECT 11.135 7.455 11.425 7.665 ;
        RECT 11.175 7.56 11.385 7.98 ;
        RECT 11.135 7.875 11.425 8.085 ;
        RECT 11.175 7.98 11.385 8.4 ;
        RECT 11.135 8.295 11.425 8.505 ;
        RECT 11.175 8.4 11.385 8.82 ;
        RECT 11.135 8.715 11.425 8.925 ;
        RECT 11.175 8.82 11.385 9.24 ;
        RECT 11.135 9.135 11.425 9.345 ;
        RECT 11.175 9.24 11.385 9.66 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.5 17.76 0.5 ;
        RECT 0 4.935 17.76 5.145 ;
        RECT 3.015 6.72 3.225 6.965 ;
        RECT 15.495 6.72 15.705 6.965 ;
        RECT 2.055 5.04 2.265 5.46 ;
        RECT 2.015 5.355 2.305 5.565 ;
        RECT 3.015 5.04 3.225 5.46 ;
        RECT 2.975 5.355 3.265 5.565 ;
        RECT 2.975 6.615 3.265 6.825 ;
        RECT 12.575 4.515 12.865 4.725 ;
        RECT 12.615 4.62 12.825 5.04 ;
        RECT 13.535 4.515 13.825 4.725 ;
        RECT 13.575 4.62 13.785 5.04 ;
        RECT 14.495 4.515 14.785 4.725 ;
        RECT 14.535 4.62 14.745 5.04 ;
        RECT 14.535 5.04 14.745 5.46 ;
        RECT 14.495 5.355 14.785 5.565 ;
        RECT 15.495 5.04 15.705 5.46 ;
        RECT 15.455 5.355 15.745 5.565 ;
        RECT 15.455 6.615 15.745 6.825 ;
        RECT 16.935 0 17.145 0.42 ;
        RECT 16.895 0.315 17.185 0.525 ;
        RECT 16.935 0.42 17.145 0.84 ;
        RECT 16.895 0.735 17.185 0.945 ;
        RECT 16.935 0.84 17.145 1.26 ;
        RECT 16.895 1.155 17.185 1.365 ;
        RECT 16.935 1.26 17.145 1.68 ;
        RECT 16.895 1.575 17.185 1.785 ;
        RECT 16.935 1.68 17.145 2.1 ;
        RECT 16.895 1.995 17.185 2.205 ;
    END
  END VSS
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 2.415 17.76 2.625 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.775 17.76 5.985 ;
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
      RECT 0.575 4.095 0.865 4.305 ;
      RECT 0.72 4.095 1.2 4.305 ;
      RECT 1.055 4.095 1.345 4.305 ;
      RECT 1.2 4.095 1.68 4.305 ;
      RECT 1.535 4.095 1.825 4.305 ;
      RECT 1.68 4.095 2.16 4.305 ;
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
      RECT 4.415 4.095 4.705 4.305 ;
      RECT 4.56 4.095 5.04 4.305 ;
      RECT 4.415 4.515 4.705 4.725 ;
      RECT 4.56 4.515 5.04 4.725 ;
      RECT 4.895 4.095 5.185 4.305 ;
      RECT 5.04 4.095 5.52 4.305 ;
      RECT 4.895 4.515 5.185 4.725 ;
      RECT 5.04 4.515 5.52 4.725 ;
      RECT 5.375 4.095 5.665 4.305 ;
      RECT 5.52 4.095 6 4.305 ;
      RECT 5.375 4.515 5.665 4.725 ;
      RECT 5.52 4.515 6 4.725 ;
      RECT 5.855 3.675 6.145 3.885 ;
      RECT 6 3.675 6.48 3.885 ;
      RECT 5.895 3.78 6.105 4.2 ;
      RECT 5.855 4.095 6.145 4.305 ;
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
      RECT 6.375 3.36 6.585 3.78 ;
      RECT 6.335 3.675 6.625 3.885 ;
      RECT 6.48 3.675 6.96 3.885 ;
      RECT 6.335 4.095 6.625 4.305 ;
      RECT 6.48 4.095 6.96 4.305 ;
      RECT 6.375 4.2 6.585 4.62 ;
      RECT 6.335 4.515 6.625 4.725 ;
      RECT 6.815 3.675 7.105 3.885 ;
      RECT 6.96 3.675 7.44 3.885 ;
      RECT 6.815 4.095 7.105 4.305 ;
      RECT 6.96 4.095 7.44 4.305 ;
      RECT 7.295 0.735 7.585 0.945 ;
      RECT 7.335 0.84 7.545 1.26 ;
      RECT 7.295 1.155 7.585 1.365 ;
      RECT 7.335 1.26 7.545 1.68 ;
      RECT 7.295 1.575 7.585 1.785 ;
      RECT 7.335 1.68 7.545 2.1 ;
      RECT 7.295 1.995 7.585 2.205 ;
      RECT 7.295 3.675 7.585 3.885 ;
      RECT 7.44 3.675 7.92 3.885 ;
      RECT 7.295 4.095 7.585 4.305 ;
      RECT 7.44 4.095 7.92 4.305 ;
      RECT 7.775 3.675 8.065 3.885 ;
      RECT 7.92 3.675 8.4 3.885 ;
      RECT 7.775 4.095 8.065 4.305 ;
      RECT 7.92 4.095 8.4 4.305 ;
      RECT 8.255 0.735 8.545 0.945 ;
      RECT 8.295 0.84 8.505 1.26 ;
      RECT 8.255 1.155 8.545 1.365 ;
      RECT 8.295 1.26 8.505 1.68 ;
      RECT 8.255 1.575 8.545 1.785 ;
      RECT 8.295 1.68 8.505 2.1 ;
      RECT 8.255 1.995 8.545 2.205 ;
      RECT 8.255 3.675 8.545 3.885 ;
      RECT 8.4 3.675 8.88 3.885 ;
      RECT 8.255 4.095 8.545 4.305 ;
      RECT 8.4 4.095 8.88 4.305 ;
      RECT 8.735 3.675 9.025 3.885 ;
      RECT 8.88 3.675 9.36 3.885 ;
      RECT 8.735 4.095 9.025 4.305 ;
      RECT 8.88 4.095 9.36 4.305 ;
      RECT 9.215 0.735 9.505 0.945 ;
      RECT 9.255 0.84 9.465 1.26 ;
      RECT 9.215 1.155 9.505 1.365 ;
      RECT 9.255 1.26 9.465 1.68 ;
      RECT 9.215 1.575 9.505 1.785 ;
      RECT 9.255 1.68 9.465 2.1 ;
      RECT 9.215 1.995 9.505 2.205 ;
      RECT 9.215 3.675 9.505 3.885 ;
      RECT 9.36 3.675 9.84 3.885 ;
      RECT 9.215 4.095 9.505 4.305 ;
      RECT 9.255 4.2 9.465 4.62 ;
      RECT 9.215 4.515 9.505 4.725 ;
      RECT 9.36 4.515 9.84 4.725 ;
      RECT 9.695 3.675 9.985 3.885 ;
      RECT 9.735 3.78 9.945 4.2 ;
      RECT 9.695 4.095 9.985 4.305 ;
      RECT 9.84 4.095 10.32 4.305 ;
      RECT 9.695 4.515 9.985 4.725 ;
      RECT 9.84 4.515 10.32 4.725 ;
      RECT 10.175 4.095 10.465 4.305 ;
      RECT 10.32 4.095 10.8 4.305 ;
      RECT 10.175 4.515 10.465 4.725 ;
      RECT 10.32 4.515 10.8 4.725 ;
      RECT 10.655 4.095 10.945 4.305 ;
      RECT 10.8 4.095 11.28 4.305 ;
      RECT 10.655 4.515 10.945 4.725 ;
      RECT 10.8 4.515 11.28 4.725 ;
      RECT 11.135 0.735 11.425 0.945 ;
      RECT 11.175 0.84 11.385 1.26 ;
      RECT 11.135 1.155 11.425 1.365 ;
      RECT 11.175 1.26 11.385 1.68 ;
      RECT 11.135 1.575 11.425 1.785 ;
      RECT 11.175 1.68 11.385 2.1 ;
      RECT 11.135 1.995 11.425 2.205 ;
      RECT 11.135 4.095 11.425 4.305 ;
      RECT 11.28 4.095 11.76 4.305 ;
      RECT 11.135 4.515 11.425 4.725 ;
      RECT 11.615 4.095 11.905 4.305 ;
      RECT 11.76 4.095 12.24 4.305 ;
      RECT 12.095 4.095 12.385 4.305 ;
      RECT 12.24 4.095 12.72 4.305 ;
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
      RECT 13.095 3.78 13.305 4.2 ;
      RECT 13.055 4.095 13.345 4.305 ;
      RECT 13.535 3.675 13.825 3.885 ;
      RECT 13.68 3.675 14.16 3.885 ;
      RECT 14.015 3.675 14.305 3.885 ;
      RECT 14.16 3.675 14.64 3.885 ;
      RECT 14.495 3.255 14.785 3.465 ;
      RECT 14.64 3.255 15.12 3.465 ;
      RECT 14.535 3.36 14.745 3.78 ;
      RECT 14.495 3.675 14.785 3.885 ;
      RECT 14.975 0.735 15.265 0.945 ;
      RECT 15.015 0.84 15.225 1.26 ;
      RECT 14.975 1.155 15.265 1.365 ;
      RECT 15.015 1.26 15.225 1.68 ;
      RECT 14.975 1.575 15.265 1.785 ;
      RECT 15.015 1.68 15.225 2.1 ;
      RECT 14.975 1.995 15.265 2.205 ;
      RECT 14.975 3.255 15.265 3.465 ;
    LAYER Metal2 ;
      RECT 0.62 1.955 0.82 4.345 ;
      RECT 1.58 1.955 1.78 6.865 ;
      RECT 2.54 1.955 2.74 4.345 ;
      RECT 3.02 5.315 3.22 6.865 ;
      RECT 3.5 1.955 3.7 3.925 ;
      RECT 4.46 1.955 4.66 4.345 ;
      RECT 5.42 1.955 5.62 6.865 ;
      RECT 6.38 1.955 6.58 3.505 ;
      RECT 7.34 1.955 7.54 4.345 ;
      RECT 8.3 1.955 8.5 3.925 ;
      RECT 9.26 1.955 9.46 4.345 ;
      RECT 10.22 1.955 10.42 3.925 ;
      RECT 11.18 1.955 11.38 4.765 ;
      RECT 12.14 1.955 12.34 3.505 ;
      RECT 12.62 3.215 12.82 6.865 ;
      RECT 13.1 1.955 13.3 3.925 ;
      RECT 14.06 1.955 14.26 6.865 ;
      RECT 15.02 1.955 15.22 3.505 ;
      RECT 15.5 5.315 15.7 6.865 ;
  END
END and2_x1

END LIBRARY
