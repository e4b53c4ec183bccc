VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ts33_inv_1
  CLASS CORE ;
  FOREIGN ts33_inv_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.920 BY 7.560 ;
  SYMMETRY X Y ;
  SITE ts33_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 1.250000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 2.100 0.650 2.700 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.020000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.285 4.890 1.590 6.750 ;
        RECT 1.290 0.670 1.590 4.890 ;
    END
  END Y
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 1.920 7.780 ;
        RECT 0.555 6.750 0.715 7.340 ;
        RECT 0.505 4.890 0.765 6.750 ;
        RECT 0.555 4.850 0.715 4.890 ;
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
        RECT 0.480 0.670 0.740 1.530 ;
        RECT 0.530 0.220 0.690 0.670 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
END ts33_inv_1
END LIBRARY

