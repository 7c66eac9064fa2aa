VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO buf_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN buf_x1 0 0 ;
  SIZE 8.16 BY 8.4 ;
  SYMMETRY X Y ;
  SITE dustack_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.855 2.835 6.145 3.045 ;
        RECT 6 2.835 6.48 3.045 ;
        RECT 6.335 2.835 6.625 3.045 ;
        RECT 6.48 2.835 6.96 3.045 ;
        RECT 6.815 2.835 7.105 3.045 ;
    END
  END A
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.495 3.255 2.785 3.465 ;
        RECT 2.64 3.255 3.12 3.465 ;
        RECT 2.495 4.935 2.785 5.145 ;
        RECT 2.64 4.935 3.12 5.145 ;
        RECT 2.975 3.255 3.265 3.465 ;
        RECT 2.975 4.935 3.265 5.145 ;
        RECT 3.12 4.935 3.6 5.145 ;
        RECT 3.455 4.935 3.745 5.145 ;
        RECT 3.6 4.935 4.08 5.145 ;
        RECT 3.935 2.835 4.225 3.045 ;
        RECT 4.08 2.835 4.56 3.045 ;
        RECT 3.935 4.935 4.225 5.145 ;
        RECT 4.415 2.835 4.705 3.045 ;
    END
  END A_N
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.455 5.46 4.665 5.705 ;
        RECT 3.455 0.735 3.745 0.945 ;
        RECT 3.495 0.84 3.705 1.26 ;
        RECT 3.455 1.155 3.745 1.365 ;
        RECT 3.495 1.26 3.705 1.68 ;
        RECT 3.455 1.575 3.745 1.785 ;
        RECT 3.495 1.68 3.705 2.1 ;
        RECT 3.455 1.995 3.745 2.205 ;
        RECT 3.455 5.355 3.745 5.565 ;
        RECT 3.495 5.46 3.705 5.88 ;
        RECT 3.455 5.775 3.745 5.985 ;
        RECT 3.495 5.88 3.705 6.3 ;
        RECT 3.455 6.195 3.745 6.405 ;
        RECT 3.495 6.3 3.705 6.72 ;
        RECT 3.455 6.615 3.745 6.825 ;
        RECT 3.495 6.72 3.705 7.14 ;
        RECT 3.455 7.035 3.745 7.245 ;
        RECT 3.495 7.14 3.705 7.56 ;
        RECT 3.455 7.455 3.745 7.665 ;
        RECT 3.6 7.455 4.08 7.665 ;
        RECT 3.935 7.455 4.225 7.665 ;
        RECT 4.08 7.455 4.56 7.665 ;
        RECT 4.415 4.935 4.705 5.145 ;
        RECT 4.455 5.04 4.665 5.46 ;
        RECT 4.415 5.355 4.705 5.565 ;
        RECT 4.455 5.46 4.665 5.88 ;
        RECT 4.415 5.775 4.705 5.985 ;
        RECT 4.455 5.88 4.665 6.3 ;
        RECT 4.415 6.195 4.705 6.405 ;
        RECT 4.455 6.3 4.665 6.72 ;
        RECT 4.415 6.615 4.705 6.825 ;
        RECT 4.455 6.72 4.665 7.14 ;
        RECT 4.415 7.035 4.705 7.245 ;
        RECT 4.455 7.14 4.665 7.56 ;
        RECT 4.415 7.455 4.705 7.665 ;
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.335 5.46 7.545 5.705 ;
        RECT 0.575 4.935 0.865 5.145 ;
        RECT 0.72 4.935 1.2 5.145 ;
        RECT 0.615 5.04 0.825 5.46 ;
        RECT 0.575 5.355 0.865 5.565 ;
        RECT 0.615 5.46 0.825 5.88 ;
        RECT 0.575 5.775 0.865 5.985 ;
        RECT 0.615 5.88 0.825 6.3 ;
        RECT 0.575 6.195 0.865 6.405 ;
        RECT 0.615 6.3 0.825 6.72 ;
        RECT 0.575 6.615 0.865 6.825 ;
        RECT 0.615 6.72 0.825 7.14 ;
        RECT 0.575 7.035 0.865 7.245 ;
        RECT 1.055 4.095 1.345 4.305 ;
        RECT 1.2 4.095 1.68 4.305 ;
        RECT 1.055 4.935 1.345 5.145 ;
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
        RECT 4.56 4.095 5.04 4.305 ;
        RECT 4.895 2.835 5.185 3.045 ;
        RECT 5.04 2.835 5.52 3.045 ;
        RECT 4.895 4.095 5.185 4.305 ;
        RECT 5.375 0.735 5.665 0.945 ;
        RECT 5.415 0.84 5.625 1.26 ;
        RECT 5.375 1.155 5.665 1.365 ;
        RECT 5.415 1.26 5.625 1.68 ;
        RECT 5.375 1.575 5.665 1.785 ;
        RECT 5.415 1.68 5.625 2.1 ;
        RECT 5.375 1.995 5.665 2.205 ;
        RECT 5.375 2.835 5.665 3.045 ;
        RECT 5.375 4.935 5.665 5.145 ;
        RECT 5.52 4.935 6 5.145 ;
        RECT 5.855 4.935 6.145 5.145 ;
        RECT 6 4.935 6.48 5.145 ;
        RECT 6.335 4.935 6.625 5.145 ;
        RECT 6.48 4.935 6.96 5.145 ;
        RECT 6.815 3.255 7.105 3.465 ;
        RECT 6.96 3.255 7.44 3.465 ;
        RECT 6.815 4.935 7.105 5.145 ;
        RECT 7.295 0.735 7.585 0.945 ;
        RECT 7.335 0.84 7.545 1.26 ;
        RECT 7.295 1.155 7.585 1.365 ;
        RECT 7.335 1.26 7.545 1.68 ;
        RECT 7.295 1.575 7.585 1.785 ;
        RECT 7.335 1.68 7.545 2.1 ;
        RECT 7.295 1.995 7.585 2.205 ;
        RECT 7.295 3.255 7.585 3.465 ;
        RECT 7.44 3.255 7.92 3.465 ;
        RECT 7.295 4.095 7.585 4.305 ;
        RECT 7.44 4.095 7.92 4.305 ;
        RECT 7.295 5.355 7.585 5.565 ;
        RECT 7.775 3.255 8.065 3.465 ;
        RECT 7.775 4.095 8.065 4.305 ;
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.9 8.16 8.9 ;
        RECT 2.015 5.355 2.305 5.565 ;
        RECT 2.055 5.46 2.265 5.88 ;
        RECT 2.015 5.775 2.305 5.985 ;
        RECT 2.055 5.88 2.265 6.3 ;
        RECT 2.015 6.195 2.305 6.405 ;
        RECT 2.055 6.3 2.265 6.72 ;
        RECT 2.015 6.615 2.305 6.825 ;
        RECT 2.055 6.72 2.265 7.14 ;
        RECT 2.015 7.035 2.305 7.245 ;
        RECT 2.055 7.14 2.265 7.56 ;
        RECT 2.015 7.455 2.305 7.665 ;
        RECT 2.055 7.56 2.265 7.98 ;
        RECT 2.015 7.875 2.305 8.085 ;
        RECT 2.055 7.98 2.265 8.4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.5 8.16 0.5 ;
        RECT 0 3.675 8.16 3.885 ;
        RECT 5.895 5.46 6.105 5.705 ;
        RECT 5.895 5.46 6.105 5.705 ;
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
        RECT 5.415 3.78 5.625 4.2 ;
        RECT 5.375 4.095 5.665 4.305 ;
        RECT 5.855 5.355 6.145 5.565 ;
        RECT 6.855 3.78 7.065 4.2 ;
        RECT 6.815 4.095 7.105 4.305 ;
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
        RECT 0 4.515 8.16 4.725 ;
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
      RECT 2.495 2.835 2.785 3.045 ;
      RECT 2.64 2.835 3.12 3.045 ;
      RECT 2.975 2.835 3.265 3.045 ;
      RECT 3.12 2.835 3.6 3.045 ;
      RECT 3.455 2.835 3.745 3.045 ;
      RECT 3.495 2.94 3.705 3.36 ;
      RECT 3.455 3.255 3.745 3.465 ;
      RECT 3.6 3.255 4.08 3.465 ;
      RECT 3.935 3.255 4.225 3.465 ;
      RECT 4.08 3.255 4.56 3.465 ;
      RECT 4.415 0.735 4.705 0.945 ;
      RECT 4.455 0.84 4.665 1.26 ;
      RECT 4.415 1.155 4.705 1.365 ;
      RECT 4.455 1.26 4.665 1.68 ;
      RECT 4.415 1.575 4.705 1.785 ;
      RECT 4.455 1.68 4.665 2.1 ;
      RECT 4.415 1.995 4.705 2.205 ;
      RECT 4.415 3.255 4.705 3.465 ;
      RECT 4.56 3.255 5.04 3.465 ;
      RECT 4.895 3.255 5.185 3.465 ;
      RECT 5.04 3.255 5.52 3.465 ;
      RECT 5.375 3.255 5.665 3.465 ;
      RECT 5.52 3.255 6 3.465 ;
      RECT 5.855 3.255 6.145 3.465 ;
      RECT 6 3.255 6.48 3.465 ;
      RECT 6.335 0.735 6.625 0.945 ;
      RECT 6.375 0.84 6.585 1.26 ;
      RECT 6.335 1.155 6.625 1.365 ;
      RECT 6.375 1.26 6.585 1.68 ;
      RECT 6.335 1.575 6.625 1.785 ;
      RECT 6.375 1.68 6.585 2.1 ;
      RECT 6.335 1.995 6.625 2.205 ;
      RECT 6.335 3.255 6.625 3.465 ;
    LAYER Metal2 ;
      RECT 1.1 4.055 1.3 5.185 ;
      RECT 2.54 1.955 2.74 3.085 ;
      RECT 3.02 3.215 3.22 5.185 ;
      RECT 3.5 1.955 3.7 5.605 ;
      RECT 3.98 2.795 4.18 5.185 ;
      RECT 4.46 1.955 4.66 3.505 ;
      RECT 4.94 2.795 5.14 4.345 ;
      RECT 5.42 1.955 5.62 5.185 ;
      RECT 5.9 3.635 6.1 5.605 ;
      RECT 6.38 1.955 6.58 3.505 ;
      RECT 6.86 3.215 7.06 5.185 ;
      RECT 7.34 1.955 7.54 3.505 ;
      RECT 7.34 4.055 7.54 5.605 ;
      RECT 7.82 3.215 8.02 4.345 ;
  END
END buf_x1

END LIBRARY
