VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO ts33_isolo_1
  CLASS CORE ;
  FOREIGN ts33_isolo_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.480 BY 7.560 ;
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
  PIN ISO
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 2.100000 ;
    PORT
      LAYER Metal1 ;
        RECT 8.480 4.420 8.800 5.000 ;
    END
  END ISO
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 1.060000 ;
    PORT
      LAYER Metal1 ;
        RECT 11.840 4.310 12.160 6.800 ;
        RECT 11.060 4.050 12.160 4.310 ;
        RECT 11.060 2.600 11.320 4.050 ;
    END
  END X
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.340 12.480 7.780 ;
        RECT 0.355 4.890 0.615 7.340 ;
        RECT 10.180 4.840 10.440 7.340 ;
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
        RECT 0.000 3.560 12.480 4.000 ;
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
        RECT 3.735 0.220 3.995 3.410 ;
        RECT 5.455 0.220 5.715 3.410 ;
        RECT 8.775 0.220 9.035 3.410 ;
        RECT 10.230 0.220 10.490 3.560 ;
        RECT 11.890 0.220 12.150 3.560 ;
        RECT 0.000 -0.220 12.480 0.220 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 7.115 6.600 7.375 6.960 ;
        RECT 2.270 6.300 7.375 6.600 ;
        RECT 0.850 5.070 1.110 5.780 ;
        RECT 2.270 5.320 2.530 6.300 ;
        RECT 0.850 4.870 4.825 5.070 ;
        RECT 1.230 2.400 1.490 4.010 ;
        RECT 0.720 2.140 1.490 2.400 ;
        RECT 0.720 1.280 0.980 2.140 ;
        RECT 2.905 0.650 3.165 4.870 ;
        RECT 4.565 0.650 4.825 4.870 ;
        RECT 6.285 0.600 6.545 3.410 ;
        RECT 7.115 0.780 7.375 6.300 ;
        RECT 9.370 4.010 9.630 5.800 ;
        RECT 9.230 3.750 9.630 4.010 ;
        RECT 7.945 0.600 8.205 3.410 ;
        RECT 9.370 3.100 9.630 3.750 ;
        RECT 6.285 0.440 8.205 0.600 ;
  END
END ts33_isolo_1
END LIBRARY

