VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcsl_sense_ph
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN dcsl_sense_ph 0 0 ;
  SIZE 29.280 BY 5.040 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 24.590 1.680 24.850 1.840 ;
        RECT 24.640 1.840 24.800 3.200 ;
        RECT 24.590 3.200 24.850 3.360 ;
    END
  END CLK
  PIN ML
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 1.505 1.160 2.235 1.360 ;
        RECT 3.765 0.860 4.055 1.360 ;
        RECT 20.625 1.160 21.345 1.360 ;
        RECT 25.610 0.485 25.810 1.405 ;
    END
  END ML
  PIN MLR
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 9.385 0.740 10.105 0.940 ;
        RECT 11.425 0.740 12.145 0.940 ;
        RECT 22.075 0.740 22.795 0.940 ;
        RECT 28.290 0.345 28.490 1.080 ;
    END
  END MLR
  PIN MATCH
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.590 0.560 12.850 1.400 ;
        RECT 12.640 1.400 12.800 3.580 ;
        RECT 12.590 3.580 12.850 4.420 ;
    END
  END MATCH
  PIN MISS
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 0.560 0.850 1.400 ;
        RECT 0.640 1.400 0.800 3.580 ;
        RECT 0.590 3.580 0.850 4.420 ;
    END
  END MISS
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 29.280 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 29.280 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.150 0.220 1.310 0.560 ;
      RECT 6.640 0.220 6.800 0.560 ;
      RECT 12.130 0.220 12.290 0.560 ;
      RECT 13.150 0.220 13.310 0.560 ;
      RECT 14.170 0.220 14.330 0.560 ;
      RECT 15.190 0.220 15.350 0.560 ;
      RECT 16.210 0.220 16.370 0.560 ;
      RECT 17.420 0.220 17.580 0.550 ;
      RECT 19.080 0.220 19.240 0.560 ;
      RECT 20.100 0.220 20.260 0.560 ;
      RECT 21.630 0.220 21.790 0.560 ;
      RECT 22.650 0.220 22.810 0.600 ;
      RECT 23.670 0.220 23.830 0.600 ;
      RECT 24.610 0.220 24.770 0.560 ;
      RECT 26.520 0.220 26.680 1.680 ;
      RECT 26.970 0.220 27.130 0.550 ;
      RECT 4.405 0.525 4.695 0.560 ;
      RECT 5.425 0.525 5.715 0.560 ;
      RECT 6.065 0.525 6.355 0.735 ;
      RECT 7.085 0.525 7.375 0.735 ;
      RECT 7.725 0.525 8.015 0.560 ;
      RECT 8.745 0.525 9.035 0.560 ;
      RECT 15.635 0.525 15.925 0.735 ;
      RECT 16.655 0.525 16.945 0.735 ;
      RECT 25.565 0.525 25.995 0.735 ;
      RECT 28.175 0.525 28.605 0.735 ;
      RECT 17.370 0.550 17.630 0.710 ;
      RECT 18.200 0.550 18.460 0.710 ;
      RECT 26.920 0.550 27.180 0.710 ;
      RECT 1.100 0.560 1.360 1.400 ;
      RECT 1.740 0.560 2.000 1.155 ;
      RECT 2.250 0.560 2.510 1.400 ;
      RECT 2.760 0.560 3.020 1.155 ;
      RECT 3.270 0.560 3.530 1.400 ;
      RECT 3.780 0.560 4.040 1.155 ;
      RECT 4.290 0.560 4.695 0.735 ;
      RECT 4.930 0.560 5.190 1.400 ;
      RECT 5.425 0.560 5.830 0.735 ;
      RECT 6.590 0.560 6.850 1.400 ;
      RECT 7.610 0.560 8.015 0.735 ;
      RECT 8.250 0.560 8.510 1.400 ;
      RECT 8.745 0.560 9.150 0.735 ;
      RECT 9.400 0.560 9.660 0.735 ;
      RECT 9.910 0.560 10.170 1.400 ;
      RECT 10.420 0.560 10.680 0.745 ;
      RECT 10.930 0.560 11.190 1.400 ;
      RECT 11.440 0.560 11.700 0.735 ;
      RECT 12.080 0.560 12.340 1.400 ;
      RECT 13.100 0.560 13.360 1.400 ;
      RECT 13.610 0.560 13.870 1.400 ;
      RECT 14.120 0.560 14.380 1.400 ;
      RECT 14.630 0.560 14.890 1.400 ;
      RECT 15.140 0.560 15.400 1.400 ;
      RECT 16.160 0.560 16.420 1.400 ;
      RECT 19.030 0.560 19.290 1.400 ;
      RECT 19.540 0.560 19.800 1.400 ;
      RECT 20.050 0.560 20.310 1.400 ;
      RECT 20.560 0.560 20.820 1.400 ;
      RECT 21.070 0.560 21.330 1.155 ;
      RECT 21.580 0.560 21.840 1.400 ;
      RECT 22.090 0.560 22.350 0.735 ;
      RECT 24.560 0.560 24.820 1.400 ;
      RECT 25.070 0.560 25.330 1.155 ;
      RECT 22.600 0.600 22.860 1.100 ;
      RECT 23.110 0.600 23.370 1.100 ;
      RECT 23.620 0.600 23.880 1.100 ;
      RECT 18.250 0.710 18.410 2.440 ;
      RECT 4.290 0.735 4.550 1.400 ;
      RECT 5.570 0.735 5.830 0.900 ;
      RECT 6.065 0.735 6.340 0.900 ;
      RECT 7.100 0.735 7.375 0.900 ;
      RECT 7.610 0.735 7.870 0.900 ;
      RECT 8.890 0.735 9.150 1.400 ;
      RECT 9.385 0.735 9.675 0.945 ;
      RECT 11.425 0.735 11.715 0.945 ;
      RECT 15.650 0.735 15.910 1.400 ;
      RECT 16.670 0.735 16.930 1.400 ;
      RECT 22.075 0.735 22.365 0.945 ;
      RECT 10.405 0.745 10.695 0.955 ;
      RECT 5.570 0.900 6.340 1.060 ;
      RECT 7.100 0.900 7.870 1.060 ;
      RECT 9.400 0.945 9.660 1.400 ;
      RECT 11.440 0.945 11.700 1.400 ;
      RECT 22.090 0.945 22.350 1.400 ;
      RECT 10.420 0.955 10.680 1.400 ;
      RECT 5.570 1.060 5.830 1.400 ;
      RECT 6.080 1.060 6.340 1.400 ;
      RECT 7.100 1.060 7.360 1.400 ;
      RECT 7.610 1.060 7.870 1.400 ;
      RECT 23.160 1.100 23.320 3.580 ;
      RECT 1.725 1.155 2.015 1.365 ;
      RECT 2.745 1.155 3.035 1.365 ;
      RECT 3.765 1.155 4.055 1.365 ;
      RECT 17.165 1.155 17.455 1.180 ;
      RECT 17.675 1.155 17.965 1.180 ;
      RECT 21.055 1.155 21.345 1.365 ;
      RECT 25.055 1.155 25.345 1.365 ;
      RECT 26.905 1.155 27.195 1.180 ;
      RECT 17.165 1.180 17.965 1.340 ;
      RECT 26.905 1.180 28.135 1.340 ;
      RECT 17.165 1.340 17.455 1.365 ;
      RECT 17.675 1.340 17.965 1.365 ;
      RECT 26.905 1.340 27.195 1.365 ;
      RECT 27.975 1.340 28.135 1.680 ;
      RECT 1.740 1.365 2.000 1.400 ;
      RECT 2.760 1.365 3.020 1.400 ;
      RECT 3.780 1.365 4.040 1.400 ;
      RECT 21.070 1.365 21.330 1.400 ;
      RECT 25.070 1.365 25.330 1.400 ;
      RECT 2.300 1.400 2.460 2.100 ;
      RECT 3.320 1.400 3.480 2.100 ;
      RECT 4.980 1.400 5.140 2.060 ;
      RECT 8.300 1.400 8.460 2.440 ;
      RECT 9.960 1.400 10.120 2.100 ;
      RECT 10.980 1.400 11.140 2.100 ;
      RECT 13.660 1.400 13.820 1.680 ;
      RECT 14.680 1.400 14.840 2.440 ;
      RECT 15.700 1.400 15.860 2.440 ;
      RECT 16.720 1.400 16.880 2.440 ;
      RECT 19.590 1.400 19.750 2.440 ;
      RECT 20.610 1.400 20.770 2.795 ;
      RECT 25.120 1.400 25.280 2.415 ;
      RECT 10.315 1.585 10.525 1.680 ;
      RECT 1.655 1.655 2.085 1.865 ;
      RECT 2.675 1.655 3.105 1.865 ;
      RECT 3.765 1.655 4.055 1.680 ;
      RECT 4.405 1.655 4.695 1.680 ;
      RECT 5.485 1.655 5.915 1.680 ;
      RECT 6.505 1.655 6.935 1.865 ;
      RECT 8.745 1.655 9.035 1.680 ;
      RECT 9.385 1.655 9.675 1.680 ;
      RECT 11.355 1.655 11.785 1.865 ;
      RECT 13.085 1.655 13.375 1.680 ;
      RECT 16.145 1.655 16.435 1.865 ;
      RECT 21.565 1.655 21.855 1.680 ;
      RECT 22.075 1.655 22.365 1.680 ;
      RECT 25.565 1.655 25.855 1.680 ;
      RECT 1.070 1.680 1.330 1.840 ;
      RECT 3.750 1.680 4.695 1.840 ;
      RECT 5.475 1.680 5.915 1.840 ;
      RECT 7.150 1.680 7.965 1.840 ;
      RECT 8.745 1.680 9.690 1.840 ;
      RECT 10.315 1.680 10.680 1.840 ;
      RECT 12.110 1.680 12.370 1.840 ;
      RECT 13.085 1.680 13.820 1.840 ;
      RECT 14.090 1.680 14.350 1.840 ;
      RECT 15.110 1.680 15.370 1.840 ;
      RECT 17.560 1.680 17.820 1.840 ;
      RECT 18.900 1.680 19.160 1.840 ;
      RECT 20.080 1.680 20.340 1.840 ;
      RECT 21.100 1.680 21.360 1.840 ;
      RECT 21.565 1.680 22.365 1.840 ;
      RECT 22.630 1.680 22.890 1.840 ;
      RECT 23.590 1.680 23.850 1.840 ;
      RECT 25.565 1.680 26.175 1.840 ;
      RECT 26.470 1.680 26.730 1.840 ;
      RECT 27.255 1.680 27.515 1.840 ;
      RECT 27.925 1.680 28.185 1.840 ;
      RECT 1.120 1.840 1.280 2.820 ;
      RECT 3.765 1.840 4.055 1.865 ;
      RECT 4.405 1.840 4.695 1.865 ;
      RECT 5.485 1.840 5.915 1.865 ;
      RECT 7.150 1.840 7.310 2.060 ;
      RECT 8.745 1.840 9.035 1.865 ;
      RECT 9.385 1.840 9.675 1.865 ;
      RECT 10.315 1.840 10.525 1.905 ;
      RECT 12.160 1.840 12.320 2.820 ;
      RECT 13.085 1.840 13.375 1.865 ;
      RECT 13.660 1.840 13.820 2.415 ;
      RECT 14.140 1.840 14.300 2.440 ;
      RECT 15.160 1.840 15.320 2.440 ;
      RECT 17.610 1.840 17.770 2.440 ;
      RECT 18.950 1.840 19.110 2.440 ;
      RECT 20.130 1.840 20.290 2.440 ;
      RECT 21.150 1.840 21.310 2.440 ;
      RECT 21.565 1.840 21.855 1.865 ;
      RECT 22.075 1.840 22.365 1.865 ;
      RECT 22.680 1.840 22.840 2.820 ;
      RECT 23.670 1.840 23.830 2.375 ;
      RECT 25.565 1.840 25.855 1.865 ;
      RECT 27.305 1.840 27.465 4.820 ;
      RECT 16.210 1.865 16.370 3.200 ;
      RECT 7.725 2.035 8.015 2.060 ;
      RECT 4.980 2.060 8.015 2.220 ;
      RECT 2.300 2.100 3.480 2.260 ;
      RECT 9.960 2.100 11.140 2.260 ;
      RECT 4.980 2.220 5.140 2.820 ;
      RECT 7.725 2.220 8.015 2.245 ;
      RECT 23.645 2.375 23.855 2.665 ;
      RECT 1.725 2.415 2.015 2.440 ;
      RECT 3.765 2.415 4.055 2.440 ;
      RECT 5.555 2.415 5.845 2.440 ;
      RECT 9.385 2.415 9.675 2.440 ;
      RECT 11.425 2.415 11.715 2.440 ;
      RECT 13.595 2.415 13.885 2.625 ;
      RECT 22.075 2.415 22.365 2.440 ;
      RECT 25.055 2.415 25.345 2.625 ;
      RECT 1.725 2.440 4.055 2.600 ;
      RECT 5.555 2.440 8.460 2.600 ;
      RECT 9.385 2.440 11.715 2.600 ;
      RECT 14.140 2.440 14.840 2.600 ;
      RECT 15.160 2.440 15.860 2.600 ;
      RECT 16.720 2.440 17.770 2.600 ;
      RECT 18.250 2.440 19.110 2.600 ;
      RECT 19.590 2.440 20.290 2.600 ;
      RECT 21.150 2.440 22.365 2.600 ;
      RECT 1.725 2.600 2.015 2.625 ;
      RECT 3.765 2.600 4.055 2.625 ;
      RECT 5.555 2.600 5.845 2.625 ;
      RECT 8.300 2.600 8.460 2.820 ;
      RECT 9.385 2.600 9.675 2.625 ;
      RECT 11.425 2.600 11.715 2.625 ;
      RECT 14.140 2.600 14.300 3.200 ;
      RECT 14.680 2.600 14.840 3.580 ;
      RECT 15.160 2.600 15.320 3.175 ;
      RECT 15.700 2.600 15.860 3.580 ;
      RECT 16.720 2.600 16.880 3.580 ;
      RECT 17.610 2.600 17.770 3.200 ;
      RECT 18.250 2.600 18.410 3.670 ;
      RECT 18.950 2.600 19.110 3.200 ;
      RECT 19.590 2.600 19.750 3.570 ;
      RECT 20.130 2.600 20.290 3.200 ;
      RECT 21.150 2.600 21.310 3.200 ;
      RECT 22.075 2.600 22.365 2.625 ;
      RECT 13.660 2.625 13.820 3.580 ;
      RECT 25.120 2.625 25.280 3.580 ;
      RECT 2.745 2.795 3.035 2.820 ;
      RECT 3.255 2.795 3.545 2.820 ;
      RECT 10.915 2.795 11.205 2.820 ;
      RECT 20.545 2.795 20.835 3.005 ;
      RECT 21.565 2.795 21.855 2.820 ;
      RECT 1.120 2.820 5.140 2.980 ;
      RECT 8.300 2.820 12.320 2.980 ;
      RECT 21.565 2.820 22.840 2.980 ;
      RECT 1.120 2.980 1.280 3.200 ;
      RECT 2.745 2.980 3.035 3.005 ;
      RECT 3.255 2.980 3.545 3.005 ;
      RECT 4.980 2.980 5.140 3.580 ;
      RECT 8.300 2.980 8.460 3.580 ;
      RECT 9.830 2.980 9.990 3.580 ;
      RECT 10.915 2.980 11.205 3.005 ;
      RECT 12.160 2.980 12.320 3.200 ;
      RECT 21.565 2.980 21.855 3.005 ;
      RECT 22.680 2.980 22.840 3.200 ;
      RECT 20.610 3.005 20.770 3.580 ;
      RECT 2.235 3.175 2.525 3.200 ;
      RECT 4.405 3.175 4.695 3.200 ;
      RECT 7.085 3.175 7.375 3.200 ;
      RECT 8.745 3.175 9.035 3.200 ;
      RECT 9.255 3.175 9.545 3.200 ;
      RECT 10.205 3.175 10.635 3.385 ;
      RECT 15.125 3.175 15.415 3.200 ;
      RECT 22.075 3.175 22.365 3.200 ;
      RECT 1.070 3.200 1.330 3.360 ;
      RECT 2.235 3.200 4.695 3.360 ;
      RECT 5.410 3.200 8.030 3.360 ;
      RECT 8.745 3.200 9.545 3.360 ;
      RECT 12.110 3.200 12.370 3.360 ;
      RECT 14.090 3.200 14.350 3.360 ;
      RECT 15.110 3.200 15.415 3.360 ;
      RECT 16.160 3.200 16.420 3.360 ;
      RECT 17.560 3.200 17.820 3.360 ;
      RECT 18.900 3.200 19.160 3.360 ;
      RECT 20.080 3.200 20.340 3.360 ;
      RECT 21.100 3.200 21.360 3.360 ;
      RECT 21.630 3.200 22.365 3.360 ;
      RECT 22.630 3.200 22.890 3.360 ;
      RECT 2.235 3.360 2.525 3.385 ;
      RECT 4.405 3.360 4.695 3.385 ;
      RECT 7.085 3.360 7.375 3.385 ;
      RECT 8.745 3.360 9.035 3.385 ;
      RECT 9.255 3.360 9.545 3.385 ;
      RECT 15.125 3.360 15.415 3.385 ;
      RECT 21.630 3.360 21.790 3.545 ;
      RECT 22.075 3.360 22.365 3.385 ;
      RECT 3.385 3.545 3.675 3.755 ;
      RECT 21.565 3.545 21.855 3.755 ;
      RECT 22.585 3.545 22.875 3.755 ;
      RECT 18.710 3.570 18.970 3.730 ;
      RECT 19.540 3.570 19.800 3.730 ;
      RECT 1.100 3.580 1.360 4.420 ;
      RECT 2.890 3.580 3.150 4.420 ;
      RECT 3.910 3.580 4.170 4.420 ;
      RECT 4.420 3.580 4.680 4.420 ;
      RECT 4.930 3.580 5.190 4.420 ;
      RECT 5.440 3.580 5.700 4.420 ;
      RECT 7.740 3.580 8.000 4.420 ;
      RECT 8.250 3.580 8.510 4.420 ;
      RECT 8.760 3.580 9.020 4.420 ;
      RECT 9.270 3.580 9.530 4.420 ;
      RECT 9.780 3.580 10.040 4.420 ;
      RECT 10.290 3.580 10.550 4.420 ;
      RECT 12.080 3.580 12.340 4.420 ;
      RECT 13.100 3.580 13.360 4.420 ;
      RECT 13.610 3.580 13.870 4.420 ;
      RECT 14.120 3.580 14.380 4.420 ;
      RECT 14.630 3.580 14.890 4.420 ;
      RECT 15.140 3.580 15.400 4.420 ;
      RECT 15.650 3.580 15.910 4.420 ;
      RECT 16.160 3.580 16.420 4.420 ;
      RECT 16.670 3.580 16.930 4.420 ;
      RECT 17.180 3.580 17.440 4.420 ;
      RECT 20.050 3.580 20.310 4.420 ;
      RECT 20.560 3.580 20.820 4.420 ;
      RECT 21.070 3.580 21.330 4.420 ;
      RECT 22.090 3.580 22.350 4.420 ;
      RECT 23.110 3.580 23.370 3.895 ;
      RECT 23.620 3.580 23.880 3.645 ;
      RECT 24.560 3.580 24.820 4.420 ;
      RECT 25.070 3.580 25.330 4.420 ;
      RECT 25.580 3.580 25.840 4.420 ;
      RECT 23.605 3.645 23.895 3.855 ;
      RECT 17.690 3.670 17.950 3.830 ;
      RECT 18.200 3.670 18.460 3.830 ;
      RECT 18.760 3.730 18.920 4.820 ;
      RECT 3.400 3.755 3.660 4.420 ;
      RECT 21.580 3.755 21.840 4.420 ;
      RECT 22.600 3.755 22.860 4.420 ;
      RECT 17.740 3.830 17.900 4.820 ;
      RECT 23.620 3.855 23.880 4.420 ;
      RECT 10.915 3.895 11.205 3.920 ;
      RECT 11.425 3.895 11.715 3.920 ;
      RECT 23.095 3.895 23.385 4.105 ;
      RECT 10.915 3.920 11.715 4.080 ;
      RECT 10.915 4.080 11.205 4.105 ;
      RECT 11.425 4.080 11.715 4.105 ;
      RECT 23.110 4.105 23.370 4.420 ;
      RECT 6.575 4.385 6.865 4.410 ;
      RECT 7.085 4.385 7.375 4.410 ;
      RECT 10.915 4.385 11.205 4.410 ;
      RECT 11.425 4.385 11.715 4.410 ;
      RECT 6.575 4.410 7.375 4.570 ;
      RECT 10.915 4.410 11.715 4.570 ;
      RECT 1.150 4.420 1.310 4.820 ;
      RECT 2.940 4.420 3.100 4.820 ;
      RECT 3.960 4.420 4.120 4.820 ;
      RECT 4.470 4.420 4.630 4.820 ;
      RECT 5.490 4.420 5.650 4.820 ;
      RECT 7.790 4.420 7.950 4.820 ;
      RECT 8.810 4.420 8.970 4.820 ;
      RECT 9.320 4.420 9.480 4.820 ;
      RECT 10.340 4.420 10.500 4.820 ;
      RECT 12.130 4.420 12.290 4.820 ;
      RECT 13.150 4.420 13.310 4.820 ;
      RECT 14.170 4.420 14.330 4.820 ;
      RECT 15.190 4.420 15.350 4.820 ;
      RECT 16.210 4.420 16.370 4.820 ;
      RECT 17.230 4.420 17.390 4.820 ;
      RECT 20.100 4.420 20.260 4.820 ;
      RECT 21.120 4.420 21.280 4.820 ;
      RECT 22.140 4.420 22.300 4.820 ;
      RECT 24.610 4.420 24.770 4.820 ;
      RECT 25.630 4.420 25.790 4.820 ;
      RECT 6.575 4.570 6.865 4.595 ;
      RECT 7.085 4.570 7.375 4.595 ;
      RECT 10.915 4.570 11.205 4.595 ;
      RECT 11.425 4.570 11.715 4.595 ;
    LAYER Metal2 ;
      RECT 4.405 0.530 5.715 0.730 ;
      RECT 6.065 0.530 7.375 0.730 ;
      RECT 7.725 0.530 9.035 0.730 ;
      RECT 15.635 0.530 16.945 0.730 ;
      RECT 10.405 0.750 11.160 0.950 ;
      RECT 19.060 0.750 21.810 0.950 ;
      RECT 10.960 0.950 11.160 3.045 ;
      RECT 19.060 0.950 19.260 1.160 ;
      RECT 21.610 0.950 21.810 1.160 ;
      RECT 2.745 1.160 3.500 1.360 ;
      RECT 4.450 1.160 8.480 1.360 ;
      RECT 16.190 1.160 17.455 1.360 ;
      RECT 17.675 1.160 19.260 1.360 ;
      RECT 21.610 1.160 25.345 1.360 ;
      RECT 26.280 1.160 27.195 1.360 ;
      RECT 3.300 1.360 3.500 3.045 ;
      RECT 4.450 1.360 4.650 1.905 ;
      RECT 8.280 1.360 8.480 1.660 ;
      RECT 16.190 1.360 16.390 1.905 ;
      RECT 26.280 1.360 26.480 1.660 ;
      RECT 1.770 1.615 1.970 2.665 ;
      RECT 3.810 1.615 4.010 2.665 ;
      RECT 5.600 1.615 5.800 3.180 ;
      RECT 6.620 1.615 6.820 4.635 ;
      RECT 9.430 1.615 9.630 2.665 ;
      RECT 10.320 1.615 10.520 3.180 ;
      RECT 11.470 1.615 11.670 1.660 ;
      RECT 2.280 1.660 3.035 1.860 ;
      RECT 8.280 1.660 9.035 1.860 ;
      RECT 11.470 1.660 13.375 1.860 ;
      RECT 18.740 1.660 21.855 1.860 ;
      RECT 22.075 1.660 26.480 1.860 ;
      RECT 2.280 1.860 2.480 3.425 ;
      RECT 11.470 1.860 11.670 2.665 ;
      RECT 18.740 1.860 18.940 2.420 ;
      RECT 7.770 1.995 7.970 3.180 ;
      RECT 13.595 2.420 18.940 2.620 ;
      RECT 22.075 2.420 25.345 2.620 ;
      RECT 2.790 2.755 2.990 3.550 ;
      RECT 20.545 2.800 21.855 3.000 ;
      RECT 7.130 3.135 7.330 3.900 ;
      RECT 4.405 3.180 5.800 3.380 ;
      RECT 7.770 3.180 9.035 3.380 ;
      RECT 9.255 3.180 10.565 3.380 ;
      RECT 11.470 3.180 15.415 3.380 ;
      RECT 22.075 3.180 23.850 3.380 ;
      RECT 11.470 3.380 11.670 4.145 ;
      RECT 22.075 3.380 22.875 3.550 ;
      RECT 23.650 3.380 23.850 3.895 ;
      RECT 2.790 3.550 3.675 3.750 ;
      RECT 21.565 3.550 22.875 3.750 ;
      RECT 23.140 3.855 23.340 4.390 ;
      RECT 7.130 3.900 11.205 4.100 ;
      RECT 7.085 4.390 11.205 4.590 ;
      RECT 11.425 4.390 23.340 4.590 ;
  END
END dcsl_sense_ph

END LIBRARY
