# tumble_tfilt_d1.lef: abstract written by tumble::cell (Magic's pins and antenna areas, geometry by abstract.py)
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO tumble_tfilt_d1
  CLASS CORE ;
  FOREIGN tumble_tfilt_d1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.200 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.300000 ;
    ANTENNADIFFAREA 0.697200 ;
    PORT
      LAYER Metal1 ;
        RECT 0.160 0.620 0.420 3.230 ;
        RECT 0.420 1.400 2.160 1.560 ;
    END
  END X
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.417400 ;
    PORT
      LAYER Metal1 ;
        RECT 6.395 1.680 6.725 1.960 ;
    END
  END A
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 4.150 2.140 4.410 3.560 ;
        RECT 0.670 2.250 0.930 3.560 ;
        RECT 5.290 2.540 5.550 3.560 ;
        RECT 6.430 2.540 6.690 3.560 ;
        RECT 1.180 2.840 1.440 3.560 ;
        RECT 0.000 3.560 7.200 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 7.200 0.220 ;
        RECT 0.670 0.220 0.930 1.220 ;
        RECT 1.180 0.220 1.440 0.780 ;
        RECT 4.150 0.220 4.410 0.960 ;
        RECT 5.290 0.220 5.550 0.780 ;
        RECT 6.430 0.220 6.690 0.780 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 3.640 0.580 3.900 3.000 ;
        RECT 2.620 0.620 3.640 3.000 ;
        RECT 3.900 0.620 3.970 3.000 ;
        RECT 4.590 0.620 5.110 3.000 ;
        RECT 5.730 0.620 6.060 3.000 ;
        RECT 5.110 0.960 5.730 2.360 ;
        RECT 3.970 1.140 4.590 1.960 ;
        RECT 0.820 1.740 2.620 1.900 ;
  END
END tumble_tfilt_d1
END LIBRARY
