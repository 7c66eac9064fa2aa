# Written by dustack-gen from the cell's schematic and the row template
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tie
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tie 0 0 ;
  SIZE 8.16 BY 9.66 ;
  SYMMETRY X Y ;
  SITE dustack_site ;
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.455 6.72 4.665 6.965 ;
        RECT 0.575 4.095 0.865 4.305 ;
        RECT 0.72 4.095 1.2 4.305 ;
        RECT 0.575 6.615 0.865 6.825 ;
        RECT 0.615 6.72 0.825 7.14 ;
        RECT 0.575 7.035 0.865 7.245 ;
        RECT 0.615 7.14 0.825 7.56 ;
        RECT 0.575 7.455 0.865 7.665 ;
        RECT 0.615 7.56 0.825 7.98 ;
        RECT 0.575 7.875 0.865 8.085 ;
        RECT 0.615 7.98 0.825 8.4 ;
        RECT 0.575 8.295 0.865 8.505 ;
        RECT 1.055 4.095 1.345 4.305 ;
        RECT 1.2 4.095 1.68 4.305 ;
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
    END
  END Y
  PIN Y_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.335 6.72 7.545 6.965 ;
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
        RECT 3.495 6.72 3.705 7.14 ;
        RECT 3.455 7.035 3.745 7.245 ;
        RECT 3.495 7.14 3.705 7.56 ;
        RECT 3.455 7.455 3.745 7.665 ;
        RECT 3.495 7.56 3.705 7.98 ;
        RECT 3.455 7.875 3.745 8.085 ;
        RECT 3.495 7.98 3.705 8.4 ;
        RECT 3.455 8.295 3.745 8.505 ;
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
    END
  END Y_N
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 9.16 8.16 10.16 ;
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
        RECT 2.055 8.82 2.265 9.24 ;
        RECT 2.015 9.135 2.305 9.345 ;
        RECT 2.055 9.24 2.265 9.66 ;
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
        RECT 5.895 6.72 6.105 6.965 ;
        RECT 5.895 6.72 6.105 6.965 ;
        RECT 1.575 0 1.785 0.42 ;
        RECT 1.535 0.315 1.825 0.525 ;
        RECT 1.575 0.42 1.785 0.84 ;
        RECT 1.535 0.735 1.825 0.945 ;
        RECT 1.575 0.84 1.785 1.26 ;
        RECT 1.535 1.155 1.825 1.365 ;
        RECT 1.575 1.26 1.785 1.68 ;
        RECT 1.535 1.575 1.825 1.785 ;
        RECT 1.575 1.68 1.785 2.1 ;
        RECT 1.535 1.995 1.825 2.205 ;
        RECT 4.935 5.04 5.145 5.46 ;
        RECT 4.895 5.355 5.185 5.565 ;
        RECT 5.895 5.04 6.105 5.46 ;
        RECT 5.855 5.355 6.145 5.565 ;
        RECT 6 5.355 6.48 5.565 ;
        RECT 5.855 6.615 6.145 6.825 ;
        RECT 6.375 5.04 6.585 5.46 ;
        RECT 6.335 5.355 6.625 5.565 ;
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
    LAYER Metal2 ;
      RECT 0.62 4.055 0.82 6.865 ;
      RECT 3.5 1.955 3.7 6.865 ;
      RECT 4.46 4.055 4.66 6.865 ;
      RECT 5.9 5.315 6.1 6.865 ;
      RECT 7.34 4.055 7.54 6.865 ;
  END
END tie

END LIBRARY
