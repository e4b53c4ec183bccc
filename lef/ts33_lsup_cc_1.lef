VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ts33_lsup_cc_1
  CLASS CORE ;
  FOREIGN ts33_lsup_cc_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.680 BY 7.560 ;
  SYMMETRY X Y ;
  SITE ts33_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.663000 ;
    PORT
      LAYER Metal1 ;
        RECT 2.240 0.420 2.560 0.860 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.020000 ;
    PORT
      LAYER Metal1 ;
        RECT 7.055 0.600 7.350 6.800 ;
    END
  END X
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 7.680 7.780 ;
        RECT 0.355 4.890 0.615 7.340 ;
        RECT 6.280 4.890 6.540 7.340 ;
    END
  END VDDH
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 1.750 1.840 2.010 3.960 ;
        RECT 1.230 1.280 2.010 1.840 ;
      LAYER Metal2 ;
        RECT 0.000 3.560 7.680 4.000 ;
    END
  END VDDL
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.310 2.780 0.980 3.040 ;
        RECT 0.310 0.220 0.530 2.780 ;
        RECT 2.905 0.220 3.165 3.310 ;
        RECT 4.565 0.220 4.825 3.310 ;
        RECT 6.225 0.220 6.485 3.310 ;
        RECT 0.000 -0.220 7.680 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.270 6.300 5.655 6.600 ;
        RECT 0.850 5.070 1.110 5.780 ;
        RECT 2.270 5.320 2.530 6.300 ;
        RECT 0.850 4.870 3.995 5.070 ;
        RECT 1.230 2.400 1.490 3.940 ;
        RECT 0.720 2.140 1.490 2.400 ;
        RECT 0.720 1.280 0.980 2.140 ;
        RECT 3.735 0.650 3.995 4.870 ;
        RECT 5.395 0.650 5.655 6.300 ;
  END
END ts33_lsup_cc_1
END LIBRARY

