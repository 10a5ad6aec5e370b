# Test input: the Metal1 pins of etl_dly2_1 as drawn before they were widened, 0.21 um wide.
# Taken from the LEF that etlay/lef.py wrote at commit 958616f, with the obstructions left out.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO etl_dly2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN etl_dly2_1 0 0 ;
  SIZE 1.92 BY 3.78 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
    ANTENNAGATEAREA 0.221 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.565 0.92 0.775 1.405 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 1.54 0.55 1.75 3.21 ;
    END
  END X
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.03 2.27 1.19 3.56 ;
        RECT 0 3.56 1.92 4 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0 -0.22 1.92 0.22 ;
        RECT 1.03 0.22 1.19 1.15 ;
    END
  END VSS
END etl_dly2_1

END LIBRARY
