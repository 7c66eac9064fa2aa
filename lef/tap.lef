VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tap 0 0 ;
  SIZE 3.84 BY 8.4 ;
  SYMMETRY X Y ;
  SITE dustack_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 7.9 3.84 8.9 ;
        RECT 0.575 5.355 0.865 5.565 ;
        RECT 0.615 5.46 0.825 5.88 ;
        RECT 0.575 5.775 0.865 5.985 ;
        RECT 0.615 5.88 0.825 6.3 ;
        RECT 0.575 6.195 0.865 6.405 ;
        RECT 0.615 6.3 0.825 6.72 ;
        RECT 0.575 6.615 0.865 6.825 ;
        RECT 0.615 6.72 0.825 7.14 ;
        RECT 0.575 7.035 0.865 7.245 ;
        RECT 0.615 7.14 0.825 7.56 ;
        RECT 0.575 7.455 0.865 7.665 ;
        RECT 0.72 7.455 1.2 7.665 ;
        RECT 1.055 7.455 1.345 7.665 ;
        RECT 1.2 7.455 1.68 7.665 ;
        RECT 1.535 7.455 1.825 7.665 ;
        RECT 1.575 7.56 1.785 7.98 ;
        RECT 1.535 7.875 1.825 8.085 ;
        RECT 1.575 7.98 1.785 8.4 ;
        RECT 2.495 7.455 2.785 7.665 ;
        RECT 2.64 7.455 3.12 7.665 ;
        RECT 2.535 7.56 2.745 7.98 ;
        RECT 2.495 7.875 2.785 8.085 ;
        RECT 2.535 7.98 2.745 8.4 ;
        RECT 2.975 5.355 3.265 5.565 ;
        RECT 3.015 5.46 3.225 5.88 ;
        RECT 2.975 5.775 3.265 5.985 ;
        RECT 3.015 5.88 3.225 6.3 ;
        RECT 2.975 6.195 3.265 6.405 ;
        RECT 3.015 6.3 3.225 6.72 ;
        RECT 2.975 6.615 3.265 6.825 ;
        RECT 3.015 6.72 3.225 7.14 ;
        RECT 2.975 7.035 3.265 7.245 ;
        RECT 3.015 7.14 3.225 7.56 ;
        RECT 2.975 7.455 3.265 7.665 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.5 3.84 0.5 ;
        RECT 0 3.675 3.84 3.885 ;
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
        RECT 3.015 0 3.225 0.42 ;
        RECT 2.975 0.315 3.265 0.525 ;
        RECT 3.015 0.42 3.225 0.84 ;
        RECT 2.975 0.735 3.265 0.945 ;
        RECT 3.015 0.84 3.225 1.26 ;
        RECT 2.975 1.155 3.265 1.365 ;
        RECT 3.015 1.26 3.225 1.68 ;
        RECT 2.975 1.575 3.265 1.785 ;
        RECT 3.015 1.68 3.225 2.1 ;
        RECT 2.975 1.995 3.265 2.205 ;
    END
  END VSS
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 2.415 3.84 2.625 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 4.515 3.84 4.725 ;
    END
  END VBP
END tap

END LIBRARY
