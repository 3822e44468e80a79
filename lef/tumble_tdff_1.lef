# tumble_tdff_1.lef: abstract written by tumble::cell (Magic's pins and antenna areas, geometry by abstract.py)
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO tumble_tdff_1
  CLASS CORE ;
  FOREIGN tumble_tdff_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 28.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.697200 ;
    PORT
      LAYER Metal1 ;
        RECT 27.900 0.550 28.160 3.230 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.409500 ;
    PORT
      LAYER Metal1 ;
        RECT 0.800 0.500 1.060 2.480 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.409500 ;
    PORT
      LAYER Metal1 ;
        RECT 0.200 1.600 0.460 3.300 ;
    END
  END D
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 27.390 2.250 27.650 3.560 ;
        RECT 17.020 2.440 17.280 3.560 ;
        RECT 19.060 2.440 19.320 3.560 ;
        RECT 2.110 2.740 2.370 3.560 ;
        RECT 4.310 2.740 4.570 3.560 ;
        RECT 5.840 2.740 6.100 3.560 ;
        RECT 8.035 2.740 8.295 3.560 ;
        RECT 9.565 2.740 9.825 3.560 ;
        RECT 11.760 2.740 12.020 3.560 ;
        RECT 13.290 2.740 13.550 3.560 ;
        RECT 15.490 2.740 15.750 3.560 ;
        RECT 20.390 2.740 20.650 3.560 ;
        RECT 22.590 2.740 22.850 3.560 ;
        RECT 24.120 2.740 24.380 3.560 ;
        RECT 26.315 2.740 26.575 3.560 ;
        RECT 0.000 3.560 28.320 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 28.320 0.220 ;
        RECT 2.110 0.220 2.370 0.830 ;
        RECT 4.310 0.220 4.570 0.830 ;
        RECT 5.840 0.220 6.100 0.830 ;
        RECT 8.035 0.220 8.295 0.830 ;
        RECT 9.565 0.220 9.825 0.830 ;
        RECT 11.760 0.220 12.020 0.830 ;
        RECT 13.290 0.220 13.550 0.830 ;
        RECT 15.490 0.220 15.750 0.830 ;
        RECT 17.020 0.220 17.280 1.120 ;
        RECT 19.060 0.220 19.320 1.120 ;
        RECT 20.390 0.220 20.650 0.830 ;
        RECT 22.590 0.220 22.850 0.830 ;
        RECT 24.120 0.220 24.380 0.830 ;
        RECT 26.315 0.220 26.575 0.830 ;
        RECT 27.390 0.220 27.650 1.150 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.620 0.470 3.095 3.090 ;
        RECT 3.095 0.470 3.290 3.120 ;
        RECT 3.290 0.470 4.060 3.230 ;
        RECT 6.350 0.470 7.015 3.090 ;
        RECT 7.015 0.470 7.785 3.230 ;
        RECT 10.075 0.470 10.845 3.230 ;
        RECT 10.845 0.470 11.510 3.090 ;
        RECT 13.800 0.470 14.570 3.230 ;
        RECT 14.570 0.470 14.765 3.120 ;
        RECT 14.765 0.470 15.240 3.090 ;
        RECT 20.900 0.470 21.375 3.090 ;
        RECT 21.375 0.470 21.570 3.120 ;
        RECT 21.570 0.470 22.340 3.230 ;
        RECT 24.630 0.470 25.295 3.090 ;
        RECT 25.295 0.470 26.065 3.230 ;
        RECT 4.060 0.550 4.130 3.230 ;
        RECT 4.750 0.550 5.080 3.230 ;
        RECT 7.785 0.550 7.855 3.230 ;
        RECT 8.475 0.550 9.385 3.230 ;
        RECT 10.005 0.550 10.075 3.230 ;
        RECT 12.780 0.550 13.110 3.230 ;
        RECT 13.730 0.550 13.800 3.230 ;
        RECT 22.340 0.550 22.410 3.230 ;
        RECT 23.030 0.550 23.360 3.230 ;
        RECT 26.065 0.550 26.135 3.230 ;
        RECT 26.755 0.550 27.085 3.230 ;
        RECT 1.600 0.670 1.625 0.830 ;
        RECT 1.625 0.670 1.855 1.265 ;
        RECT 1.855 0.670 1.875 3.120 ;
        RECT 1.875 0.670 1.930 3.090 ;
        RECT 2.550 0.670 2.620 3.090 ;
        RECT 5.080 0.670 5.605 3.120 ;
        RECT 5.605 0.670 5.660 3.090 ;
        RECT 6.280 0.670 6.350 3.090 ;
        RECT 11.510 0.670 11.580 3.090 ;
        RECT 12.200 0.670 12.255 3.090 ;
        RECT 12.255 0.670 12.780 3.120 ;
        RECT 15.240 0.670 15.310 3.090 ;
        RECT 15.930 0.670 15.985 3.090 ;
        RECT 15.985 0.670 16.260 3.120 ;
        RECT 19.880 0.670 20.155 3.120 ;
        RECT 20.155 0.670 20.210 3.090 ;
        RECT 20.830 0.670 20.900 3.090 ;
        RECT 23.360 0.670 23.885 3.120 ;
        RECT 23.885 0.670 23.940 3.090 ;
        RECT 24.560 0.670 24.630 3.090 ;
        RECT 18.550 0.740 18.880 3.000 ;
        RECT 19.500 0.740 19.865 3.000 ;
        RECT 19.865 0.740 19.880 3.120 ;
        RECT 16.260 0.780 16.275 3.120 ;
        RECT 16.275 0.780 16.840 3.000 ;
        RECT 17.460 0.780 18.550 3.000 ;
        RECT 1.930 1.010 2.550 2.560 ;
        RECT 4.130 1.010 4.750 2.560 ;
        RECT 5.660 1.010 6.280 2.560 ;
        RECT 7.855 1.010 8.475 2.560 ;
        RECT 9.385 1.010 10.005 2.560 ;
        RECT 11.580 1.010 12.200 2.560 ;
        RECT 13.110 1.010 13.730 2.560 ;
        RECT 15.310 1.010 15.930 2.560 ;
        RECT 20.210 1.010 20.830 2.560 ;
        RECT 22.410 1.010 23.030 2.560 ;
        RECT 23.940 1.010 24.560 2.560 ;
        RECT 26.135 1.010 26.755 2.560 ;
        RECT 19.415 1.275 19.500 2.285 ;
        RECT 16.840 1.300 17.460 2.260 ;
        RECT 18.880 1.300 19.415 2.260 ;
        RECT 27.085 1.800 27.100 3.120 ;
        RECT 27.100 1.800 27.600 2.070 ;
        RECT 1.585 2.595 1.855 3.120 ;
      LAYER Metal2 ;
        RECT 3.140 0.470 3.340 2.845 ;
        RECT 17.815 0.470 18.015 1.925 ;
        RECT 19.460 0.470 19.660 0.975 ;
        RECT 27.300 0.470 27.500 1.380 ;
        RECT 1.630 0.975 1.830 2.190 ;
        RECT 3.340 0.975 3.775 2.480 ;
        RECT 4.850 0.975 5.560 2.845 ;
        RECT 6.635 0.975 7.275 2.480 ;
        RECT 10.585 0.975 11.225 1.785 ;
        RECT 12.300 0.975 13.010 2.845 ;
        RECT 14.085 0.975 14.720 2.480 ;
        RECT 16.030 0.975 16.230 2.845 ;
        RECT 19.460 0.975 20.110 2.325 ;
        RECT 21.420 0.975 22.055 2.480 ;
        RECT 23.130 0.975 23.840 2.845 ;
        RECT 24.915 0.975 25.555 1.785 ;
        RECT 8.575 1.380 9.285 2.845 ;
        RECT 26.855 1.380 27.500 1.760 ;
        RECT 8.065 1.760 8.575 2.480 ;
        RECT 26.345 1.760 27.500 1.785 ;
        RECT 10.105 1.785 11.225 2.480 ;
        RECT 24.915 1.785 27.500 2.095 ;
        RECT 24.915 2.095 27.055 2.480 ;
        RECT 0.830 2.190 1.030 2.910 ;
        RECT 1.460 2.190 1.830 2.845 ;
        RECT 19.910 2.325 20.110 2.845 ;
        RECT 7.075 2.480 7.275 2.845 ;
        RECT 10.105 2.480 10.785 2.845 ;
        RECT 14.520 2.480 14.720 2.845 ;
        RECT 21.420 2.480 21.620 2.845 ;
        RECT 25.355 2.480 26.035 2.845 ;
        RECT 26.855 2.480 27.055 2.845 ;
        RECT 0.200 2.740 0.460 3.300 ;
        RECT 10.105 2.845 10.305 3.300 ;
        RECT 25.835 2.845 26.035 3.300 ;
      LAYER Metal3 ;
        RECT 3.095 0.515 18.060 0.715 ;
        RECT 19.415 0.515 27.545 0.715 ;
        RECT 0.785 2.235 26.590 2.435 ;
        RECT 1.460 2.435 26.080 2.880 ;
        RECT 0.860 2.880 26.080 3.055 ;
        RECT 0.185 3.055 26.080 3.255 ;
  END
END tumble_tdff_1
END LIBRARY
