# tumble_maj3_1.lef: abstract written by tumble::cell (Magic's pins and antenna areas, geometry by abstract.py)
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO tumble_maj3_1
  CLASS CORE ;
  FOREIGN tumble_maj3_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.697200 ;
    PORT
      LAYER Metal1 ;
        RECT 0.160 0.660 0.420 3.230 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.202800 ;
    PORT
      LAYER Metal1 ;
        RECT 3.610 1.585 3.940 2.055 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.202800 ;
    PORT
      LAYER Metal1 ;
        RECT 1.570 1.585 1.900 2.055 ;
    END
  END B
  PIN C
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.101400 ;
    PORT
      LAYER Metal1 ;
        RECT 2.590 1.585 2.920 2.055 ;
    END
  END C
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.670 2.250 0.930 3.560 ;
        RECT 1.350 2.680 1.610 3.560 ;
        RECT 3.390 2.680 3.650 3.560 ;
        RECT 0.000 3.560 4.320 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.320 0.220 ;
        RECT 0.670 0.220 0.930 1.260 ;
        RECT 1.350 0.220 1.610 0.960 ;
        RECT 3.390 0.220 3.650 0.960 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 1.860 0.605 2.120 0.780 ;
        RECT 1.860 0.780 3.210 1.140 ;
        RECT 3.830 0.780 4.160 1.140 ;
        RECT 1.110 1.140 4.160 1.185 ;
        RECT 1.110 1.185 2.630 1.300 ;
        RECT 2.880 1.185 4.160 1.300 ;
        RECT 1.110 1.300 1.270 1.740 ;
        RECT 0.790 1.740 1.270 1.900 ;
        RECT 1.110 1.900 1.270 2.340 ;
        RECT 1.110 2.340 2.630 2.455 ;
        RECT 2.880 2.340 4.160 2.455 ;
        RECT 1.110 2.455 4.160 2.500 ;
        RECT 1.860 2.500 3.210 3.000 ;
        RECT 3.830 2.500 4.160 3.000 ;
        RECT 1.860 3.000 2.120 3.035 ;
  END
END tumble_maj3_1
END LIBRARY
