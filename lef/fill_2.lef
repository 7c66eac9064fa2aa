# Written by dustack-gen from the cell's schematic and the row template
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fill_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN fill_2 0 0 ;
  SIZE 0.96 BY 9.66 ;
  SYMMETRY X Y ;
  SITE dustack_site ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 9.16 0.96 10.16 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.5 0.96 0.5 ;
        RECT 0 4.935 0.96 5.145 ;
    END
  END VSS
  PIN VBN
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 2.415 0.96 2.625 ;
    END
  END VBN
  PIN VBP
    DIRECTION INPUT ;
    USE ANALOG ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 5.775 0.96 5.985 ;
    END
  END VBP
END fill_2

END LIBRARY
