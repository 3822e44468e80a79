# tumble_tdfr_1.lef: abstract written by tumble::cell (Magic's pins and antenna areas, geometry by abstract.py)
VERSION 5.7 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
MACRO tumble_tdfr_1
  CLASS CORE ;
  FOREIGN tumble_tdfr_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 32.640 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.697200 ;
    PORT
      LAYER Metal1 ;
        RECT 32.220 0.550 32.480 3.230 ;
    END
  END Q
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.409500 ;
    PORT
      LAYER Metal1 ;
        RECT 0.675 1.000 0.885 2.480 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.409500 ;
    PORT
      LAYER Metal1 ;
        RECT 0.195 1.700 0.405 3.300 ;
    END
  END D
  PIN RN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.585000 ;
    PORT
      LAYER Metal1 ;
        RECT 1.155 0.450 1.365 1.670 ;
    END
  END RN
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 31.710 2.250 31.970 3.560 ;
        RECT 19.690 2.440 19.950 3.560 ;
        RECT 21.730 2.440 21.990 3.560 ;
        RECT 1.600 2.740 1.860 3.560 ;
        RECT 2.620 2.740 2.880 3.560 ;
        RECT 4.820 2.740 5.080 3.560 ;
        RECT 6.350 2.740 6.610 3.560 ;
        RECT 8.605 2.740 8.865 3.560 ;
        RECT 10.135 2.740 10.395 3.560 ;
        RECT 11.665 2.740 11.925 3.560 ;
        RECT 13.920 2.740 14.180 3.560 ;
        RECT 15.450 2.740 15.710 3.560 ;
        RECT 17.650 2.740 17.910 3.560 ;
        RECT 18.670 2.740 18.930 3.560 ;
        RECT 22.550 2.740 22.810 3.560 ;
        RECT 23.570 2.740 23.830 3.560 ;
        RECT 25.770 2.740 26.030 3.560 ;
        RECT 27.300 2.740 27.560 3.560 ;
        RECT 29.555 2.740 29.815 3.560 ;
        RECT 31.085 2.740 31.345 3.560 ;
        RECT 0.000 3.560 32.640 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 32.640 0.220 ;
        RECT 2.620 0.220 2.880 0.830 ;
        RECT 4.820 0.220 5.080 0.830 ;
        RECT 6.350 0.220 6.610 0.830 ;
        RECT 9.115 0.220 9.375 0.830 ;
        RECT 11.155 0.220 11.415 0.830 ;
        RECT 13.920 0.220 14.180 0.830 ;
        RECT 15.450 0.220 15.710 0.830 ;
        RECT 17.650 0.220 17.910 0.830 ;
        RECT 19.690 0.220 19.950 1.120 ;
        RECT 21.730 0.220 21.990 1.120 ;
        RECT 23.570 0.220 23.830 0.830 ;
        RECT 25.770 0.220 26.030 0.830 ;
        RECT 27.300 0.220 27.560 0.830 ;
        RECT 30.065 0.220 30.325 0.830 ;
        RECT 31.710 0.220 31.970 1.150 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 2.110 0.470 2.440 0.670 ;
        RECT 3.060 0.470 4.570 0.550 ;
        RECT 6.860 0.470 8.865 0.550 ;
        RECT 11.665 0.470 13.670 0.550 ;
        RECT 15.960 0.470 17.470 0.550 ;
        RECT 18.090 0.470 18.420 0.670 ;
        RECT 23.060 0.470 23.390 0.670 ;
        RECT 24.010 0.470 25.520 0.550 ;
        RECT 27.810 0.470 29.815 0.550 ;
        RECT 3.060 0.550 4.640 1.010 ;
        RECT 5.260 0.550 6.170 1.010 ;
        RECT 6.790 0.550 8.865 0.670 ;
        RECT 11.665 0.550 13.740 0.670 ;
        RECT 14.360 0.550 15.270 1.010 ;
        RECT 15.890 0.550 17.470 1.010 ;
        RECT 24.010 0.550 25.590 1.010 ;
        RECT 26.210 0.550 27.120 1.010 ;
        RECT 27.740 0.550 29.815 0.670 ;
        RECT 1.600 0.670 2.440 0.830 ;
        RECT 6.790 0.670 8.935 1.010 ;
        RECT 9.555 0.670 10.975 1.010 ;
        RECT 11.595 0.670 13.740 1.010 ;
        RECT 18.090 0.670 18.930 0.780 ;
        RECT 22.550 0.670 23.390 0.740 ;
        RECT 27.740 0.670 29.885 1.010 ;
        RECT 30.505 0.670 30.835 1.010 ;
        RECT 21.220 0.740 21.550 0.780 ;
        RECT 22.170 0.740 23.390 1.010 ;
        RECT 18.090 0.780 19.510 1.010 ;
        RECT 20.130 0.780 21.550 1.300 ;
        RECT 1.625 0.830 2.440 1.010 ;
        RECT 1.625 1.010 19.510 1.200 ;
        RECT 22.170 1.010 30.835 1.275 ;
        RECT 1.855 1.200 19.510 1.265 ;
        RECT 1.855 1.265 9.630 2.010 ;
        RECT 10.900 1.265 19.510 1.300 ;
        RECT 22.085 1.275 30.835 1.300 ;
        RECT 10.900 1.300 30.835 1.800 ;
        RECT 10.900 1.800 31.920 2.070 ;
        RECT 2.095 2.010 9.630 2.560 ;
        RECT 10.900 2.070 30.850 2.260 ;
        RECT 10.900 2.260 19.510 2.560 ;
        RECT 20.130 2.260 21.550 2.285 ;
        RECT 22.085 2.260 30.850 2.285 ;
        RECT 20.130 2.285 21.480 3.000 ;
        RECT 23.045 2.285 30.850 2.560 ;
        RECT 2.095 2.560 2.440 3.090 ;
        RECT 3.060 2.560 4.640 3.090 ;
        RECT 5.260 2.560 6.170 3.230 ;
        RECT 6.790 2.560 8.425 3.050 ;
        RECT 9.045 2.560 9.630 2.595 ;
        RECT 10.900 2.560 11.485 2.595 ;
        RECT 12.105 2.560 13.740 3.050 ;
        RECT 14.360 2.560 15.270 3.230 ;
        RECT 15.890 2.560 17.470 3.090 ;
        RECT 18.090 2.560 18.490 3.000 ;
        RECT 19.110 2.560 19.510 3.000 ;
        RECT 23.045 2.560 23.390 3.090 ;
        RECT 24.010 2.560 25.590 3.090 ;
        RECT 26.210 2.560 27.120 3.230 ;
        RECT 27.740 2.560 29.375 3.050 ;
        RECT 29.995 2.560 30.850 3.050 ;
        RECT 9.045 2.595 9.955 3.050 ;
        RECT 10.575 2.595 11.485 3.050 ;
        RECT 18.090 3.000 18.435 3.090 ;
        RECT 6.790 3.050 7.630 3.230 ;
        RECT 9.610 3.050 9.955 3.120 ;
        RECT 10.575 3.050 10.920 3.120 ;
        RECT 12.900 3.050 13.740 3.230 ;
        RECT 27.740 3.050 28.580 3.230 ;
        RECT 30.560 3.050 30.850 3.120 ;
        RECT 2.095 3.090 2.385 3.120 ;
        RECT 3.605 3.090 4.640 3.120 ;
        RECT 15.890 3.090 16.925 3.120 ;
        RECT 18.145 3.090 18.435 3.120 ;
        RECT 23.045 3.090 23.335 3.120 ;
        RECT 24.555 3.090 25.590 3.120 ;
        RECT 3.800 3.120 4.640 3.230 ;
        RECT 15.890 3.120 16.730 3.230 ;
        RECT 24.750 3.120 25.590 3.230 ;
      LAYER Metal2 ;
        RECT 3.650 0.470 3.850 2.845 ;
        RECT 20.485 0.470 20.685 1.925 ;
        RECT 22.130 0.470 22.330 2.325 ;
        RECT 31.620 0.470 31.820 2.095 ;
        RECT 2.140 0.975 2.340 2.845 ;
        RECT 3.850 0.975 5.050 2.480 ;
        RECT 5.870 0.975 6.070 2.845 ;
        RECT 6.890 0.975 8.010 2.480 ;
        RECT 9.655 0.975 9.855 2.845 ;
        RECT 10.675 0.975 10.875 2.845 ;
        RECT 12.520 0.975 13.640 2.480 ;
        RECT 14.460 0.975 14.660 1.380 ;
        RECT 15.480 0.975 16.880 1.380 ;
        RECT 18.190 0.975 18.390 2.845 ;
        RECT 23.090 0.975 23.290 2.845 ;
        RECT 24.600 0.975 26.000 1.380 ;
        RECT 26.820 0.975 27.020 1.380 ;
        RECT 27.840 0.975 28.960 2.480 ;
        RECT 30.605 0.975 30.805 2.845 ;
        RECT 1.160 1.380 1.360 2.100 ;
        RECT 2.340 1.380 2.850 2.100 ;
        RECT 5.050 1.380 5.410 2.480 ;
        RECT 5.410 1.380 5.870 2.845 ;
        RECT 8.890 1.380 9.655 2.100 ;
        RECT 10.875 1.380 11.640 2.100 ;
        RECT 14.460 1.380 16.880 2.480 ;
        RECT 17.680 1.380 18.190 2.100 ;
        RECT 23.290 1.380 23.800 2.100 ;
        RECT 24.600 1.380 27.020 2.480 ;
        RECT 29.840 1.380 30.605 2.100 ;
        RECT 0.650 2.190 0.910 2.765 ;
        RECT 6.890 2.480 7.570 2.845 ;
        RECT 12.960 2.480 13.640 2.845 ;
        RECT 14.460 2.480 15.120 2.845 ;
        RECT 16.680 2.480 16.880 2.845 ;
        RECT 24.600 2.480 24.800 2.845 ;
        RECT 26.360 2.480 27.020 2.845 ;
        RECT 27.840 2.480 28.520 2.845 ;
        RECT 0.170 2.740 0.430 3.300 ;
        RECT 6.890 2.845 7.090 3.300 ;
        RECT 13.440 2.845 13.640 3.300 ;
        RECT 27.840 2.845 28.040 3.300 ;
      LAYER Metal3 ;
        RECT 3.605 0.515 20.730 0.715 ;
        RECT 22.085 0.515 31.865 0.715 ;
        RECT 1.115 1.425 30.085 1.625 ;
        RECT 1.765 1.625 26.045 2.070 ;
        RECT 1.285 2.070 26.045 2.235 ;
        RECT 0.635 2.235 26.045 2.435 ;
        RECT 1.285 2.435 26.045 2.880 ;
        RECT 0.805 2.880 26.045 3.055 ;
        RECT 0.155 3.055 28.085 3.255 ;
  END
END tumble_tdfr_1
END LIBRARY
