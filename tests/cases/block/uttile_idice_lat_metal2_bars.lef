# The abstract of uttile_idice_lat as drawn before the redraw, kept as a case that must fail with DRT-0073.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO uttile_idice_lat
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN uttile_idice_lat 0 0 ;
  SIZE 15.360 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.675 1.120 4.650 1.280 ;
        RECT 4.465 2.585 4.675 2.875 ;
        RECT 4.490 1.280 4.650 2.585 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.885 1.630 3.145 1.790 ;
        RECT 2.910 0.585 3.120 0.875 ;
        RECT 2.910 1.565 3.120 1.630 ;
        RECT 2.910 1.790 3.120 1.855 ;
        RECT 2.935 0.875 3.095 1.565 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.740 0.600 7.900 3.225 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 15.360 4.000 ;
        RECT 1.100 2.625 1.260 3.560 ;
        RECT 11.220 2.625 11.380 3.560 ;
        RECT 14.100 2.625 14.260 3.560 ;
        RECT 3.980 2.625 4.140 3.560 ;
        RECT 6.300 2.625 6.460 3.560 ;
        RECT 8.900 2.625 9.060 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 15.360 0.220 ;
        RECT 1.100 0.220 1.260 0.860 ;
        RECT 11.220 0.220 11.380 0.860 ;
        RECT 14.100 0.220 14.260 0.860 ;
        RECT 3.980 0.220 4.140 0.860 ;
        RECT 6.300 0.220 6.460 0.860 ;
        RECT 8.900 0.220 9.060 0.860 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.425 0.585 0.635 0.875 ;
        RECT 0.450 0.875 0.610 3.225 ;
        RECT 0.795 1.500 1.055 1.855 ;
        RECT 1.305 1.055 1.565 1.410 ;
        RECT 1.305 2.140 2.305 2.300 ;
        RECT 1.750 0.600 1.910 1.170 ;
        RECT 1.750 2.625 1.910 3.225 ;
        RECT 10.685 0.585 10.895 0.875 ;
        RECT 10.685 1.565 10.895 1.855 ;
        RECT 10.710 0.875 10.870 1.565 ;
        RECT 11.425 1.120 11.685 1.280 ;
        RECT 11.425 2.010 11.685 2.365 ;
        RECT 11.475 1.280 11.685 1.460 ;
        RECT 11.475 1.460 12.030 1.620 ;
        RECT 11.870 0.600 12.030 1.170 ;
        RECT 11.870 1.620 12.030 2.140 ;
        RECT 11.870 2.140 12.450 2.300 ;
        RECT 11.870 2.625 12.030 3.225 ;
        RECT 12.215 1.630 12.475 1.790 ;
        RECT 12.240 1.055 12.450 1.345 ;
        RECT 12.240 1.565 12.450 1.630 ;
        RECT 12.240 1.790 12.450 1.855 ;
        RECT 12.240 2.075 12.450 2.140 ;
        RECT 12.240 2.300 12.450 2.365 ;
        RECT 12.265 1.345 12.425 1.565 ;
        RECT 12.635 0.585 12.845 0.875 ;
        RECT 12.660 0.875 12.820 3.225 ;
        RECT 13.005 1.630 13.265 1.790 ;
        RECT 13.030 1.055 13.240 1.345 ;
        RECT 13.030 2.585 13.240 2.875 ;
        RECT 13.055 1.345 13.215 1.630 ;
        RECT 13.055 2.140 13.610 2.300 ;
        RECT 13.055 2.300 13.215 2.585 ;
        RECT 13.450 0.600 13.610 1.170 ;
        RECT 13.450 1.460 14.005 1.620 ;
        RECT 13.450 1.620 13.610 2.140 ;
        RECT 13.450 2.625 13.610 3.225 ;
        RECT 13.795 1.120 14.055 1.280 ;
        RECT 13.795 1.280 14.005 1.460 ;
        RECT 13.795 2.010 14.055 2.365 ;
        RECT 14.305 1.565 14.565 1.920 ;
        RECT 14.725 1.055 14.935 1.345 ;
        RECT 14.750 0.600 14.910 1.055 ;
        RECT 14.750 1.345 14.910 3.225 ;
        RECT 2.095 1.630 2.355 1.790 ;
        RECT 2.120 0.585 2.330 0.875 ;
        RECT 2.120 2.585 2.330 2.875 ;
        RECT 2.145 0.875 2.305 1.630 ;
        RECT 2.145 2.300 2.305 2.585 ;
        RECT 2.515 2.075 2.725 2.365 ;
        RECT 2.540 0.600 2.700 2.075 ;
        RECT 2.540 2.365 2.700 3.225 ;
        RECT 3.330 0.600 3.490 1.170 ;
        RECT 3.330 2.625 3.490 3.225 ;
        RECT 3.675 2.140 3.935 2.300 ;
        RECT 3.700 1.565 3.910 1.855 ;
        RECT 3.725 1.855 3.885 2.140 ;
        RECT 5.625 1.565 5.835 1.855 ;
        RECT 5.625 2.585 5.835 2.875 ;
        RECT 5.650 0.600 5.810 1.565 ;
        RECT 5.650 1.855 5.810 2.585 ;
        RECT 5.650 2.875 5.810 3.225 ;
        RECT 5.995 1.120 6.460 1.280 ;
        RECT 5.995 2.140 7.160 2.300 ;
        RECT 6.275 1.565 6.715 1.630 ;
        RECT 6.275 1.630 6.765 1.790 ;
        RECT 6.275 1.790 6.485 1.855 ;
        RECT 6.300 1.280 6.460 1.460 ;
        RECT 6.300 1.460 6.715 1.565 ;
        RECT 6.950 0.600 7.110 1.170 ;
        RECT 6.950 1.800 7.530 1.855 ;
        RECT 6.950 1.855 7.505 1.960 ;
        RECT 6.950 1.960 7.160 2.140 ;
        RECT 6.950 2.625 7.110 3.225 ;
        RECT 7.320 1.565 7.530 1.800 ;
        RECT 8.850 1.120 9.110 1.280 ;
        RECT 8.850 2.075 9.110 2.430 ;
        RECT 8.875 1.565 9.085 1.855 ;
        RECT 8.900 1.280 9.060 1.565 ;
        RECT 9.525 1.055 9.735 1.345 ;
        RECT 9.525 2.075 9.735 2.365 ;
        RECT 9.550 0.600 9.710 1.055 ;
        RECT 9.550 1.345 9.710 2.075 ;
        RECT 9.550 2.365 9.710 3.225 ;
      LAYER Metal2 ;
        RECT 0.385 0.630 2.370 0.830 ;
        RECT 0.780 1.610 3.160 1.810 ;
        RECT 1.290 1.100 9.775 1.300 ;
        RECT 10.180 0.830 10.380 1.100 ;
        RECT 10.180 1.100 12.490 1.300 ;
        RECT 10.645 0.630 12.885 0.830 ;
        RECT 12.200 1.610 14.580 1.810 ;
        RECT 12.200 2.120 14.070 2.320 ;
        RECT 12.990 1.100 14.975 1.300 ;
        RECT 13.825 2.320 14.025 3.140 ;
        RECT 2.080 2.630 5.180 2.830 ;
        RECT 2.475 2.120 9.125 2.320 ;
        RECT 2.870 0.630 10.380 0.830 ;
        RECT 3.660 1.610 5.875 1.810 ;
        RECT 4.980 2.830 5.180 3.140 ;
        RECT 4.980 3.140 14.025 3.340 ;
        RECT 5.585 2.630 13.280 2.830 ;
        RECT 6.235 1.610 6.525 1.810 ;
        RECT 6.280 1.810 6.480 2.120 ;
        RECT 7.280 1.610 10.935 1.810 ;
        RECT 9.485 2.120 11.700 2.320 ;
  END
END uttile_idice_lat

END LIBRARY
