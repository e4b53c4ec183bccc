VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ts33_inv_2
  CLASS CORE ;
  FOREIGN ts33_inv_2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.880 BY 7.560 ;
  SYMMETRY X Y ;
  SITE ts33_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.500000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 2.100 0.650 2.700 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.140000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.290 0.670 1.590 6.750 ;
    END
  END Y
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 2.880 7.780 ;
        RECT 0.530 4.850 0.790 7.340 ;
        RECT 2.090 4.850 2.350 7.340 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 3.560 2.880 4.000 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.480 0.220 0.740 1.530 ;
        RECT 2.140 0.220 2.400 1.530 ;
        RECT 0.000 -0.220 2.880 0.220 ;
    END
  END VSS
END ts33_inv_2
END LIBRARY

