VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ts33_lsup_se_1
  CLASS CORE ;
  FOREIGN ts33_lsup_se_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.120 BY 7.560 ;
  SYMMETRY X Y ;
  SITE ts33_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.900000 ;
    PORT
      LAYER Metal1 ;
        RECT 0.815 2.490 1.105 2.810 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.020000 ;
    PORT
      LAYER Metal1 ;
        RECT 8.360 1.470 8.785 6.870 ;
    END
  END X
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 9.120 7.780 ;
        RECT 2.080 4.890 2.340 7.340 ;
        RECT 3.980 5.170 4.240 7.340 ;
        RECT 7.240 6.710 7.840 7.340 ;
        RECT 7.580 5.010 7.840 6.710 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 3.560 9.120 4.000 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.245 0.400 1.505 2.330 ;
        RECT 2.055 0.400 2.315 2.330 ;
        RECT 1.245 0.220 2.315 0.400 ;
        RECT 3.955 0.220 4.215 2.330 ;
        RECT 7.555 0.220 7.815 2.330 ;
        RECT 0.000 -0.220 9.120 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.360 3.250 0.635 6.870 ;
        RECT 2.520 3.250 2.680 3.730 ;
        RECT 0.360 2.990 2.680 3.250 ;
        RECT 2.860 3.680 3.145 5.350 ;
        RECT 4.760 3.680 5.045 6.030 ;
        RECT 2.860 3.420 4.580 3.680 ;
        RECT 4.760 3.420 8.180 3.680 ;
        RECT 0.360 2.330 0.635 2.990 ;
        RECT 0.360 0.470 0.675 2.330 ;
        RECT 2.860 1.970 3.145 3.420 ;
        RECT 4.760 1.970 5.045 3.420 ;
  END
END ts33_lsup_se_1
END LIBRARY

