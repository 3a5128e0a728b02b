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
        RECT 3.650 0.150 3.850 0.875 ;
        RECT 0.590 0.275 0.790 1.905 ;
        RECT 12.830 0.275 13.030 1.905 ;
        RECT 10.280 0.275 10.480 2.285 ;
    END
  END WL
  PIN BL
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 3.110 0.650 3.370 0.810 ;
        RECT 12.275 0.625 12.705 0.835 ;
        RECT 3.160 0.810 3.320 1.115 ;
        RECT 3.135 1.115 3.345 1.405 ;
        RECT 3.605 2.415 3.895 2.440 ;
        RECT 5.375 2.415 5.665 2.440 ;
        RECT 9.215 2.415 9.505 2.440 ;
        RECT 3.605 2.440 9.505 2.600 ;
        RECT 3.605 2.600 3.895 2.625 ;
        RECT 5.375 2.600 5.665 2.625 ;
        RECT 9.215 2.600 9.505 2.625 ;
        RECT 9.215 3.990 9.505 4.015 ;
        RECT 10.745 3.990 11.035 4.015 ;
        RECT 9.215 4.015 11.035 4.175 ;
        RECT 9.215 4.175 9.505 4.200 ;
        RECT 10.745 4.175 11.035 4.200 ;
    END
  END BL
  PIN BLB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 9.725 0.625 10.015 0.650 ;
        RECT 9.725 0.650 10.510 0.810 ;
        RECT 0.915 0.625 1.345 0.835 ;
        RECT 9.725 0.810 10.015 0.835 ;
        RECT 8.705 1.155 8.995 1.180 ;
        RECT 9.725 1.155 10.015 1.180 ;
        RECT 8.705 1.180 10.015 1.340 ;
        RECT 8.705 1.340 8.995 1.365 ;
        RECT 9.725 1.340 10.015 1.365 ;
        RECT 1.055 3.990 1.345 4.015 ;
        RECT 1.565 3.990 1.855 4.015 ;
        RECT 2.585 3.990 2.875 4.015 ;
        RECT 6.155 3.990 6.445 4.015 ;
        RECT 7.175 3.990 7.465 4.015 ;
        RECT 8.255 3.990 8.995 4.015 ;
        RECT 1.055 4.015 1.855 4.175 ;
        RECT 2.585 4.015 6.445 4.175 ;
        RECT 7.175 4.015 8.995 4.175 ;
        RECT 1.055 4.175 1.345 4.200 ;
        RECT 1.565 4.175 1.855 4.200 ;
        RECT 2.585 4.175 2.875 4.200 ;
        RECT 6.155 4.175 6.445 4.200 ;
        RECT 7.175 4.175 7.465 4.200 ;
        RECT 8.255 4.175 8.995 4.200 ;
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
        RECT 6.665 2.795 6.955 2.820 ;
        RECT 9.725 2.795 10.015 2.820 ;
        RECT 6.665 2.820 10.015 2.980 ;
        RECT 6.665 2.980 6.955 3.005 ;
        RECT 9.725 2.980 10.015 3.005 ;
    END
  END SL
  PIN SLB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 5.915 1.680 7.705 1.840 ;
        RECT 7.495 1.840 7.655 2.035 ;
        RECT 7.495 2.035 8.065 2.220 ;
        RECT 7.750 2.220 8.065 2.245 ;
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
      RECT 3.645 0.585 3.855 0.875 ;
      RECT 4.045 0.625 4.475 0.835 ;
      RECT 6.085 0.625 6.515 0.835 ;
      RECT 7.105 0.625 7.535 0.835 ;
      RECT 9.075 0.625 9.505 0.835 ;
      RECT 2.090 0.650 2.350 0.810 ;
      RECT 5.150 0.650 5.410 0.810 ;
      RECT 8.210 0.650 8.470 0.810 ;
      RECT 11.270 0.650 11.530 0.810 ;
      RECT 11.780 0.650 12.040 0.810 ;
      RECT 8.260 0.810 8.420 1.680 ;
      RECT 11.830 0.810 11.990 1.180 ;
      RECT 3.670 0.875 3.830 1.680 ;
      RECT 1.565 1.155 1.855 1.180 ;
      RECT 2.585 1.155 2.875 1.180 ;
      RECT 12.275 1.155 12.565 1.180 ;
      RECT 1.565 1.180 2.875 1.340 ;
      RECT 11.065 1.180 12.565 1.340 ;
      RECT 1.565 1.340 1.855 1.365 ;
      RECT 2.585 1.340 2.875 1.365 ;
      RECT 11.065 1.340 11.225 1.680 ;
      RECT 12.275 1.340 12.565 1.365 ;
      RECT 0.545 1.655 0.835 1.680 ;
      RECT 12.785 1.655 13.075 1.680 ;
      RECT 0.545 1.680 1.585 1.840 ;
      RECT 1.835 1.680 2.095 1.840 ;
      RECT 2.345 1.680 2.605 1.840 ;
      RECT 2.855 1.680 3.830 1.840 ;
      RECT 4.895 1.680 5.155 1.840 ;
      RECT 5.405 1.680 5.665 1.840 ;
      RECT 8.210 1.680 8.470 1.840 ;
      RECT 9.790 1.680 10.765 1.840 ;
      RECT 11.015 1.680 11.275 1.840 ;
      RECT 11.525 1.680 11.785 1.840 ;
      RECT 12.035 1.680 13.075 1.840 ;
      RECT 0.545 1.840 0.835 1.865 ;
      RECT 1.885 1.840 2.045 2.060 ;
      RECT 2.395 1.840 2.555 2.060 ;
      RECT 4.945 1.840 5.105 2.060 ;
      RECT 5.455 1.840 5.615 2.060 ;
      RECT 9.790 1.840 9.950 2.060 ;
      RECT 11.575 1.840 11.735 2.060 ;
      RECT 12.785 1.840 13.075 1.865 ;
      RECT 4.115 2.035 4.405 2.060 ;
      RECT 6.155 2.035 6.445 2.060 ;
      RECT 10.235 2.035 10.525 2.060 ;
      RECT 1.120 2.060 2.045 2.220 ;
      RECT 2.395 2.060 5.105 2.220 ;
      RECT 5.455 2.060 6.445 2.220 ;
      RECT 9.790 2.060 10.525 2.220 ;
      RECT 10.810 2.060 11.735 2.220 ;
      RECT 1.120 2.220 1.280 2.440 ;
      RECT 1.605 2.220 1.815 2.440 ;
      RECT 2.650 2.220 2.810 2.440 ;
      RECT 4.115 2.220 4.405 2.245 ;
      RECT 6.155 2.220 6.445 2.245 ;
      RECT 10.235 2.220 10.525 2.245 ;
      RECT 10.810 2.220 10.970 2.440 ;
      RECT 2.075 2.415 2.365 2.440 ;
      RECT 12.275 2.415 12.565 2.440 ;
      RECT 1.120 2.440 1.815 2.600 ;
      RECT 2.075 2.440 2.810 2.600 ;
      RECT 10.300 2.440 10.970 2.600 ;
      RECT 11.575 2.440 12.565 2.600 ;
      RECT 1.605 2.600 1.815 2.665 ;
      RECT 2.075 2.600 2.365 2.625 ;
      RECT 10.300 2.600 10.460 3.200 ;
      RECT 11.575 2.600 11.735 2.820 ;
      RECT 12.275 2.600 12.565 2.625 ;
      RECT 1.630 2.665 1.815 2.820 ;
      RECT 3.095 2.795 3.385 2.820 ;
      RECT 6.155 2.795 6.445 2.820 ;
      RECT 1.630 2.820 6.445 2.980 ;
      RECT 11.065 2.820 11.735 2.980 ;
      RECT 1.630 2.980 1.790 3.200 ;
      RECT 3.095 2.980 3.385 3.005 ;
      RECT 6.155 2.980 6.445 3.005 ;
      RECT 11.065 2.980 11.225 3.200 ;
      RECT 2.585 3.175 2.875 3.200 ;
      RECT 11.765 3.175 12.055 3.200 ;
      RECT 1.630 3.200 2.095 3.360 ;
      RECT 2.345 3.200 10.715 3.360 ;
      RECT 11.015 3.200 11.275 3.360 ;
      RECT 11.525 3.200 12.055 3.360 ;
      RECT 2.585 3.360 2.875 3.385 ;
      RECT 10.555 3.360 10.715 3.570 ;
      RECT 11.765 3.360 12.055 3.385 ;
      RECT 1.425 3.545 1.855 3.755 ;
      RECT 3.095 3.545 3.385 3.570 ;
      RECT 4.115 3.545 4.405 3.570 ;
      RECT 9.725 3.545 10.015 3.570 ;
      RECT 12.275 3.545 12.565 3.570 ;
      RECT 2.090 3.570 2.350 3.730 ;
      RECT 2.600 3.570 3.385 3.730 ;
      RECT 4.115 3.570 10.015 3.730 ;
      RECT 10.555 3.570 11.020 3.730 ;
      RECT 11.270 3.570 11.530 3.730 ;
      RECT 11.780 3.570 12.565 3.730 ;
      RECT 2.140 3.730 2.300 4.820 ;
      RECT 3.095 3.730 3.385 3.755 ;
      RECT 4.115 3.730 4.405 3.755 ;
      RECT 9.725 3.730 10.015 3.755 ;
      RECT 11.320 3.730 11.480 4.820 ;
      RECT 12.275 3.730 12.565 3.755 ;
    LAYER Metal2 ;
      RECT 1.100 0.585 1.300 4.240 ;
      RECT 1.610 0.585 1.810 1.405 ;
      RECT 9.770 0.585 9.970 1.405 ;
      RECT 10.790 0.585 10.990 3.550 ;
      RECT 2.120 0.630 2.875 0.830 ;
      RECT 11.810 0.630 12.565 0.830 ;
      RECT 2.120 0.830 2.320 1.660 ;
      RECT 11.810 0.830 12.010 2.420 ;
      RECT 2.630 1.115 2.830 3.425 ;
      RECT 6.710 1.115 6.910 3.045 ;
      RECT 8.750 1.115 8.950 4.240 ;
      RECT 12.320 1.115 12.520 2.420 ;
      RECT 3.095 1.160 3.850 1.360 ;
      RECT 3.650 1.360 3.850 2.665 ;
      RECT 1.610 1.660 2.320 1.860 ;
      RECT 9.215 1.660 9.970 1.860 ;
      RECT 1.610 1.860 1.810 2.665 ;
      RECT 9.770 1.860 9.970 3.045 ;
      RECT 4.160 1.995 4.360 3.795 ;
      RECT 6.200 1.995 6.400 3.045 ;
      RECT 2.120 2.375 2.320 3.550 ;
      RECT 9.260 2.375 9.460 4.240 ;
      RECT 11.300 2.420 12.010 2.620 ;
      RECT 12.275 2.420 12.565 2.620 ;
      RECT 11.300 2.620 11.500 3.995 ;
      RECT 12.320 2.620 12.520 3.795 ;
      RECT 3.140 2.755 3.340 3.795 ;
      RECT 11.810 3.135 12.010 4.440 ;
      RECT 1.565 3.550 2.320 3.750 ;
      RECT 9.725 3.550 10.990 3.750 ;
      RECT 10.280 3.750 10.480 4.440 ;
      RECT 1.565 3.995 2.875 4.195 ;
      RECT 6.155 3.995 7.465 4.195 ;
      RECT 10.745 3.995 11.500 4.195 ;
      RECT 10.280 4.440 12.010 4.640 ;
  END
END cam_bit

END LIBRARY
