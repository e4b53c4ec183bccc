VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ts33_tap
  CLASS CORE WELLTAP ;
  FOREIGN ts33_tap ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 7.560 ;
  SYMMETRY X Y ;
  SITE ts33_site ;
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 1.920 7.780 ;
        RECT 0.620 5.000 1.300 7.340 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 0.220 1.610 0.710 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
END ts33_tap
END LIBRARY

