# uttile_tg_lat: abstract written by uttile.lef from the cell's GDS
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO uttile_tg_lat
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN uttile_tg_lat 0 0 ;
  SIZE 4.800 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.215 1.565 0.505 1.630 ;
        RECT 0.215 1.630 0.745 1.790 ;
        RECT 0.215 1.790 0.505 1.855 ;
    END
  END D
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.995 1.120 2.275 1.280 ;
        RECT 2.015 2.140 3.295 2.300 ;
    END
  END CLK
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.545 1.630 4.545 1.790 ;
        RECT 4.335 0.440 4.545 0.875 ;
        RECT 4.335 1.565 4.545 1.630 ;
        RECT 4.335 1.790 4.545 1.855 ;
        RECT 4.335 2.585 4.545 2.875 ;
        RECT 4.360 2.875 4.520 3.225 ;
      LAYER Via1 ;
        RECT 4.345 0.635 4.535 0.825 ;
        RECT 4.345 1.615 4.535 1.805 ;
        RECT 4.345 2.635 4.535 2.825 ;
      LAYER Metal2 ;
        RECT 4.340 0.585 4.540 2.875 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 4.800 4.000 ;
        RECT 0.280 2.625 0.440 3.560 ;
        RECT 2.320 2.625 2.480 3.560 ;
        RECT 3.850 2.625 4.010 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 4.800 0.220 ;
        RECT 0.280 0.220 0.440 0.860 ;
        RECT 1.810 0.220 1.970 0.860 ;
        RECT 3.850 0.220 4.010 0.860 ;
    END
  END VSS
  OBS
      LAYER Metal1 ;
        RECT 0.765 0.440 0.975 0.875 ;
        RECT 0.765 2.075 0.975 2.365 ;
        RECT 0.790 2.365 0.950 3.225 ;
        RECT 0.995 1.630 3.295 1.790 ;
        RECT 1.275 0.440 1.485 0.875 ;
        RECT 1.275 2.585 1.485 2.875 ;
        RECT 1.300 2.875 1.460 3.225 ;
        RECT 1.785 1.565 1.995 1.630 ;
        RECT 1.785 1.790 1.995 1.855 ;
        RECT 1.785 2.585 1.995 2.875 ;
        RECT 1.810 2.875 1.970 3.225 ;
        RECT 2.295 0.440 2.505 0.875 ;
        RECT 2.295 1.565 2.505 1.630 ;
        RECT 2.295 1.790 2.505 1.855 ;
        RECT 2.805 0.440 3.015 0.875 ;
        RECT 2.805 2.585 3.015 2.875 ;
        RECT 2.830 2.875 2.990 3.225 ;
        RECT 3.315 1.055 3.525 1.345 ;
        RECT 3.315 2.585 3.525 2.875 ;
        RECT 3.340 0.600 3.500 1.055 ;
        RECT 3.340 2.875 3.500 3.225 ;
        RECT 3.825 1.055 4.035 1.120 ;
        RECT 3.825 1.120 4.315 1.280 ;
        RECT 3.825 1.280 4.035 1.345 ;
        RECT 3.825 2.075 4.035 2.140 ;
        RECT 3.825 2.140 4.315 2.300 ;
        RECT 3.825 2.300 4.035 2.365 ;
      LAYER Via1 ;
        RECT 0.775 0.635 0.965 0.825 ;
        RECT 0.775 2.125 0.965 2.315 ;
        RECT 1.285 0.635 1.475 0.825 ;
        RECT 1.285 2.635 1.475 2.825 ;
        RECT 1.795 1.615 1.985 1.805 ;
        RECT 1.795 2.635 1.985 2.825 ;
        RECT 2.305 0.635 2.495 0.825 ;
        RECT 2.305 1.615 2.495 1.805 ;
        RECT 2.815 0.635 3.005 0.825 ;
        RECT 2.815 2.635 3.005 2.825 ;
        RECT 3.325 1.105 3.515 1.295 ;
        RECT 3.325 2.635 3.515 2.825 ;
        RECT 3.835 1.105 4.025 1.295 ;
        RECT 3.835 2.125 4.025 2.315 ;
      LAYER Metal2 ;
        RECT 0.770 0.585 0.970 2.365 ;
        RECT 1.280 0.370 1.480 1.090 ;
        RECT 1.280 2.370 1.480 3.090 ;
        RECT 1.790 1.565 1.990 2.875 ;
        RECT 2.300 0.585 2.500 1.855 ;
        RECT 2.810 0.370 3.010 1.090 ;
        RECT 2.810 2.370 3.010 3.090 ;
        RECT 3.320 1.055 3.520 2.875 ;
        RECT 3.830 0.370 4.030 1.345 ;
        RECT 3.830 2.075 4.030 3.090 ;
      LAYER Via2 ;
        RECT 1.285 0.635 1.475 0.825 ;
        RECT 1.285 2.635 1.475 2.825 ;
        RECT 2.815 0.635 3.005 0.825 ;
        RECT 2.815 2.635 3.005 2.825 ;
        RECT 3.835 0.635 4.025 0.825 ;
        RECT 3.835 2.635 4.025 2.825 ;
      LAYER Metal3 ;
        RECT 1.235 0.630 4.075 0.830 ;
        RECT 1.235 2.630 4.075 2.830 ;
  END
END uttile_tg_lat

END LIBRARY
