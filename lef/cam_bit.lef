VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cam_bit
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cam_bit 0 0 ;
  SIZE 13.440 BY 5.040 ;
  SYMMETRY X Y ;
  PIN WL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.590 0.275 0.790 1.405 ;
        RECT 2.120 0.275 2.320 1.405 ;
        RECT 9.770 0.275 9.970 1.825 ;
        RECT 12.830 0.275 13.030 1.825 ;
    END
  END WL
  PIN BL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.605 0.625 3.895 0.650 ;
        RECT 3.110 0.650 3.895 0.810 ;
        RECT 3.605 0.810 3.895 0.835 ;
        RECT 12.275 0.625 12.705 0.835 ;
        RECT 9.725 2.795 10.015 2.820 ;
        RECT 11.765 2.795 12.055 2.820 ;
        RECT 9.725 2.820 12.055 2.980 ;
        RECT 9.725 2.980 10.015 3.005 ;
        RECT 11.765 2.980 12.055 3.005 ;
        RECT 3.605 3.545 3.895 3.570 ;
        RECT 5.375 3.545 5.665 3.570 ;
        RECT 9.725 3.545 10.015 3.570 ;
        RECT 3.605 3.570 10.015 3.730 ;
        RECT 3.605 3.730 3.895 3.755 ;
        RECT 5.375 3.730 5.665 3.755 ;
        RECT 9.725 3.730 10.015 3.755 ;
    END
  END BL
  PIN BLB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.915 0.625 1.345 0.835 ;
        RECT 10.095 0.625 10.525 0.835 ;
        RECT 1.055 2.415 1.345 2.440 ;
        RECT 8.255 2.415 8.545 2.440 ;
        RECT 10.235 2.415 10.525 2.440 ;
        RECT 1.055 2.440 10.525 2.600 ;
        RECT 1.055 2.600 1.345 2.625 ;
        RECT 8.255 2.600 8.545 2.625 ;
        RECT 10.235 2.600 10.525 2.625 ;
    END
  END BLB
  PIN SL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 4.895 1.155 5.185 1.180 ;
        RECT 6.665 1.155 6.955 1.180 ;
        RECT 4.435 1.180 6.955 1.340 ;
        RECT 4.895 1.340 5.185 1.365 ;
        RECT 6.665 1.340 6.955 1.365 ;
        RECT 4.435 1.340 4.595 1.680 ;
        RECT 9.215 1.655 9.505 1.680 ;
        RECT 4.385 1.680 4.645 1.840 ;
        RECT 8.975 1.680 9.505 1.840 ;
        RECT 9.215 1.840 9.505 1.865 ;
        RECT 6.665 3.990 6.955 4.015 ;
        RECT 9.215 3.990 9.505 4.015 ;
        RECT 6.665 4.015 9.505 4.175 ;
        RECT 6.665 4.175 6.955 4.200 ;
        RECT 9.215 4.175 9.505 4.200 ;
    END
  END SL
  PIN SLB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 7.750 1.155 8.065 1.365 ;
        RECT 7.750 1.365 7.910 1.600 ;
        RECT 5.965 1.600 7.910 1.680 ;
        RECT 5.915 1.680 7.910 1.760 ;
        RECT 5.915 1.760 6.175 1.840 ;
        RECT 7.445 1.760 7.705 1.840 ;
    END
  END SLB
  PIN ML
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 4.160 0.585 4.360 1.405 ;
        RECT 6.200 0.585 6.400 1.405 ;
    END
  END ML
  PIN MLR
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 7.220 0.395 7.420 1.130 ;
        RECT 9.260 0.395 9.460 1.130 ;
    END
  END MLR
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 13.440 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 13.440 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 2.140 0.220 2.300 0.650 ;
      RECT 5.200 0.220 5.360 0.650 ;
      RECT 8.260 0.220 8.420 0.650 ;
      RECT 11.320 0.220 11.480 0.650 ;
      RECT 1.565 0.565 1.855 0.895 ;
      RECT 2.585 0.565 2.875 0.895 ;
      RECT 10.745 0.565 11.035 0.895 ;
      RECT 11.765 0.565 12.055 0.895 ;
      RECT 4.115 0.625 4.545 0.835 ;
      RECT 6.085 0.625 6.515 0.835 ;
      RECT 7.105 0.625 7.535 0.835 ;
      RECT 9.145 0.625 9.575 0.835 ;
      RECT 2.090 0.650 2.350 0.810 ;
      RECT 5.150 0.650 5.410 0.810 ;
      RECT 8.210 0.650 8.470 0.810 ;
      RECT 11.270 0.650 11.530 0.810 ;
      RECT 8.260 0.810 8.420 1.180 ;
      RECT 0.545 1.155 0.835 1.180 ;
      RECT 2.075 1.155 2.365 1.180 ;
      RECT 8.705 1.155 8.995 1.180 ;
      RECT 11.255 1.155 11.545 1.180 ;
      RECT 11.765 1.155 12.055 1.180 ;
      RECT 0.545 1.180 1.535 1.340 ;
      RECT 2.075 1.180 3.065 1.340 ;
      RECT 8.260 1.180 8.995 1.340 ;
      RECT 11.065 1.180 12.055 1.340 ;
      RECT 0.545 1.340 0.835 1.365 ;
      RECT 1.375 1.340 1.535 1.680 ;
      RECT 2.075 1.340 2.365 1.365 ;
      RECT 2.905 1.340 3.065 1.680 ;
      RECT 8.260 1.340 8.420 1.680 ;
      RECT 8.705 1.340 8.995 1.365 ;
      RECT 11.065 1.340 11.545 1.365 ;
      RECT 11.765 1.340 12.055 1.365 ;
      RECT 11.065 1.365 11.225 1.680 ;
      RECT 9.725 1.575 10.015 1.600 ;
      RECT 12.785 1.575 13.075 1.600 ;
      RECT 9.725 1.600 10.715 1.680 ;
      RECT 12.085 1.600 13.075 1.680 ;
      RECT 1.325 1.680 1.585 1.840 ;
      RECT 1.835 1.680 2.095 1.840 ;
      RECT 2.345 1.680 2.605 1.840 ;
      RECT 2.855 1.680 3.115 1.840 ;
      RECT 4.895 1.680 5.155 1.840 ;
      RECT 5.405 1.680 5.665 1.840 ;
      RECT 8.210 1.680 8.470 1.840 ;
      RECT 9.725 1.680 10.765 1.760 ;
      RECT 11.015 1.680 11.275 1.840 ;
      RECT 11.525 1.680 11.785 1.840 ;
      RECT 12.035 1.680 13.075 1.760 ;
      RECT 9.725 1.760 10.015 1.785 ;
      RECT 10.505 1.760 10.765 1.840 ;
      RECT 12.035 1.760 12.295 1.840 ;
      RECT 12.785 1.760 13.075 1.785 ;
      RECT 1.885 1.840 2.045 2.060 ;
      RECT 2.395 1.840 2.555 2.060 ;
      RECT 4.945 1.840 5.105 2.060 ;
      RECT 5.455 1.840 5.615 2.060 ;
      RECT 11.575 1.840 11.735 2.060 ;
      RECT 0.545 2.035 0.835 2.060 ;
      RECT 3.095 2.035 3.385 2.060 ;
      RECT 4.115 2.035 4.405 2.060 ;
      RECT 6.155 2.035 6.445 2.060 ;
      RECT 7.175 2.035 7.465 2.060 ;
      RECT 0.545 2.060 2.045 2.220 ;
      RECT 2.395 2.060 5.105 2.220 ;
      RECT 5.455 2.060 6.445 2.220 ;
      RECT 7.175 2.060 12.245 2.220 ;
      RECT 0.545 2.220 0.835 2.245 ;
      RECT 3.095 2.220 3.385 2.245 ;
      RECT 4.115 2.220 4.405 2.245 ;
      RECT 6.155 2.220 6.445 2.245 ;
      RECT 7.175 2.220 7.465 2.245 ;
      RECT 12.085 2.220 12.245 2.440 ;
      RECT 12.785 2.415 13.075 2.440 ;
      RECT 12.085 2.440 13.075 2.600 ;
      RECT 12.785 2.600 13.075 2.625 ;
      RECT 4.115 2.795 4.405 2.820 ;
      RECT 1.885 2.820 3.320 2.980 ;
      RECT 4.115 2.820 7.910 2.980 ;
      RECT 1.885 2.980 2.045 3.175 ;
      RECT 3.160 2.980 3.320 3.200 ;
      RECT 4.115 2.980 4.405 3.005 ;
      RECT 7.750 2.980 7.910 3.200 ;
      RECT 1.565 3.175 2.045 3.200 ;
      RECT 2.585 3.175 2.875 3.200 ;
      RECT 7.175 3.175 7.465 3.200 ;
      RECT 10.745 3.175 11.035 3.200 ;
      RECT 12.275 3.175 12.565 3.200 ;
      RECT 1.565 3.200 2.095 3.360 ;
      RECT 2.345 3.200 2.875 3.360 ;
      RECT 3.160 3.200 7.465 3.360 ;
      RECT 7.750 3.200 11.275 3.360 ;
      RECT 11.525 3.200 12.565 3.360 ;
      RECT 1.565 3.360 1.855 3.385 ;
      RECT 2.585 3.360 2.875 3.385 ;
      RECT 7.175 3.360 7.465 3.385 ;
      RECT 10.745 3.360 11.035 3.385 ;
      RECT 12.275 3.360 12.565 3.385 ;
      RECT 0.545 3.545 0.835 3.570 ;
      RECT 3.095 3.545 3.385 3.570 ;
      RECT 12.785 3.545 13.075 3.570 ;
      RECT 0.545 3.570 1.840 3.730 ;
      RECT 2.090 3.570 2.350 3.730 ;
      RECT 2.600 3.570 3.385 3.730 ;
      RECT 10.760 3.570 11.020 3.730 ;
      RECT 11.270 3.570 11.530 3.730 ;
      RECT 11.780 3.570 13.075 3.730 ;
      RECT 0.545 3.730 0.835 3.755 ;
      RECT 1.630 3.730 1.790 3.950 ;
      RECT 2.140 3.730 2.300 4.820 ;
      RECT 3.095 3.730 3.385 3.755 ;
      RECT 10.810 3.730 10.970 3.950 ;
      RECT 11.320 3.730 11.480 4.820 ;
      RECT 12.785 3.730 13.075 3.755 ;
      RECT 1.605 3.950 1.815 4.240 ;
      RECT 10.785 3.950 10.995 4.240 ;
      RECT 2.585 3.990 2.875 4.015 ;
      RECT 6.155 3.990 6.445 4.015 ;
      RECT 2.585 4.015 6.445 4.175 ;
      RECT 2.585 4.175 2.875 4.200 ;
      RECT 6.155 4.175 6.445 4.200 ;
    LAYER Metal2 ;
      RECT 1.100 0.585 1.300 2.665 ;
      RECT 1.610 0.585 1.810 3.425 ;
      RECT 2.630 0.585 2.830 3.180 ;
      RECT 3.650 0.585 3.850 3.795 ;
      RECT 10.280 0.585 10.480 2.665 ;
      RECT 10.790 0.585 10.990 3.425 ;
      RECT 11.810 0.585 12.010 1.405 ;
      RECT 12.320 0.585 12.520 1.660 ;
      RECT 8.750 1.105 8.950 1.825 ;
      RECT 6.710 1.115 6.910 4.240 ;
      RECT 11.300 1.115 11.500 3.995 ;
      RECT 9.260 1.615 9.460 4.240 ;
      RECT 11.810 1.660 12.520 1.860 ;
      RECT 11.810 1.860 12.010 3.045 ;
      RECT 0.590 1.995 0.790 3.795 ;
      RECT 3.140 1.995 3.340 3.795 ;
      RECT 4.160 1.995 4.360 3.045 ;
      RECT 6.200 1.995 6.400 4.240 ;
      RECT 7.220 1.995 7.420 3.425 ;
      RECT 12.830 2.375 13.030 3.795 ;
      RECT 9.770 2.755 9.970 3.795 ;
      RECT 12.320 3.135 12.520 4.440 ;
      RECT 2.585 3.180 2.875 3.380 ;
      RECT 2.630 3.380 2.830 3.995 ;
      RECT 1.565 3.995 2.875 4.195 ;
      RECT 10.745 3.995 11.500 4.195 ;
      RECT 11.300 4.195 11.500 4.440 ;
      RECT 11.300 4.440 12.520 4.640 ;
  END
END cam_bit

END LIBRARY
