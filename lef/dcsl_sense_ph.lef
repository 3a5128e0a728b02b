VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO dcsl_sense_ph
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN dcsl_sense_ph 0 0 ;
  SIZE 38.400 BY 5.040 ;
  SYMMETRY X Y ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 33.710 1.680 33.970 1.840 ;
        RECT 33.760 1.840 33.920 3.200 ;
        RECT 33.710 3.200 33.970 3.360 ;
    END
  END CLK
  PIN ML
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 34.220 0.530 34.975 0.730 ;
        RECT 2.015 1.160 2.745 1.360 ;
        RECT 3.035 1.160 3.765 1.360 ;
        RECT 4.055 1.160 4.785 1.360 ;
        RECT 29.745 1.160 30.465 1.360 ;
        RECT 34.220 0.730 34.420 1.405 ;
    END
  END ML
  PIN MLR
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 16.815 0.740 17.545 0.940 ;
        RECT 17.835 0.740 18.565 0.940 ;
        RECT 18.855 0.740 19.585 0.940 ;
        RECT 31.195 0.740 31.915 0.940 ;
        RECT 37.290 0.345 37.490 1.080 ;
    END
  END MLR
  PIN MATCH
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 20.750 0.560 21.010 1.400 ;
        RECT 20.800 1.400 20.960 3.580 ;
        RECT 20.750 3.580 21.010 4.420 ;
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
        RECT 0.000 4.820 38.400 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 38.400 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.150 0.220 1.310 0.560 ;
      RECT 10.720 0.220 10.880 0.560 ;
      RECT 20.290 0.220 20.450 0.560 ;
      RECT 21.310 0.220 21.470 0.560 ;
      RECT 22.330 0.220 22.490 0.560 ;
      RECT 23.350 0.220 23.510 0.560 ;
      RECT 24.370 0.220 24.530 0.560 ;
      RECT 25.580 0.220 25.740 0.550 ;
      RECT 28.140 0.220 28.300 0.560 ;
      RECT 29.220 0.220 29.380 0.560 ;
      RECT 30.750 0.220 30.910 0.560 ;
      RECT 31.770 0.220 31.930 0.600 ;
      RECT 32.790 0.220 32.950 0.600 ;
      RECT 33.730 0.220 33.890 0.560 ;
      RECT 35.640 0.220 35.800 1.680 ;
      RECT 36.030 0.220 36.190 0.550 ;
      RECT 5.295 0.525 5.585 0.735 ;
      RECT 6.315 0.525 6.605 0.735 ;
      RECT 7.335 0.525 7.625 0.735 ;
      RECT 8.485 0.525 8.775 0.560 ;
      RECT 9.505 0.525 9.795 0.560 ;
      RECT 10.145 0.525 10.435 0.735 ;
      RECT 11.165 0.525 11.455 0.735 ;
      RECT 11.805 0.525 12.095 0.560 ;
      RECT 12.825 0.525 13.115 0.560 ;
      RECT 13.975 0.525 14.265 0.735 ;
      RECT 14.995 0.525 15.285 0.735 ;
      RECT 16.015 0.525 16.305 0.735 ;
      RECT 23.795 0.525 24.085 0.735 ;
      RECT 24.815 0.525 25.105 0.735 ;
      RECT 34.685 0.525 35.115 0.735 ;
      RECT 37.175 0.525 37.605 0.735 ;
      RECT 25.530 0.550 25.790 0.710 ;
      RECT 26.810 0.550 27.070 0.710 ;
      RECT 35.980 0.550 36.240 0.710 ;
      RECT 1.100 0.560 1.360 1.400 ;
      RECT 1.740 0.560 2.000 1.400 ;
      RECT 2.250 0.560 2.510 1.155 ;
      RECT 2.760 0.560 3.020 1.400 ;
      RECT 3.270 0.560 3.530 1.155 ;
      RECT 3.780 0.560 4.040 1.400 ;
      RECT 4.290 0.560 4.550 1.155 ;
      RECT 4.800 0.560 5.060 1.400 ;
      RECT 5.820 0.560 6.080 1.400 ;
      RECT 6.840 0.560 7.100 1.400 ;
      RECT 7.860 0.560 8.120 1.400 ;
      RECT 8.370 0.560 8.775 0.735 ;
      RECT 9.010 0.560 9.270 1.400 ;
      RECT 9.505 0.560 9.910 0.735 ;
      RECT 10.670 0.560 10.930 1.400 ;
      RECT 11.690 0.560 12.095 0.735 ;
      RECT 12.330 0.560 12.590 1.400 ;
      RECT 12.825 0.560 13.230 0.735 ;
      RECT 13.480 0.560 13.740 1.400 ;
      RECT 14.500 0.560 14.760 1.400 ;
      RECT 15.520 0.560 15.780 1.400 ;
      RECT 16.540 0.560 16.800 1.400 ;
      RECT 17.050 0.560 17.310 0.735 ;
      RECT 17.560 0.560 17.820 1.400 ;
      RECT 18.070 0.560 18.330 0.735 ;
      RECT 18.580 0.560 18.840 1.400 ;
      RECT 19.090 0.560 19.350 0.735 ;
      RECT 19.600 0.560 19.860 1.400 ;
      RECT 20.240 0.560 20.500 1.400 ;
      RECT 21.260 0.560 21.520 1.400 ;
      RECT 21.770 0.560 22.030 1.155 ;
      RECT 22.280 0.560 22.540 1.400 ;
      RECT 22.790 0.560 23.050 1.400 ;
      RECT 23.300 0.560 23.560 1.400 ;
      RECT 24.320 0.560 24.580 1.400 ;
      RECT 28.090 0.560 28.350 1.400 ;
      RECT 28.600 0.560 28.860 1.400 ;
      RECT 29.170 0.560 29.430 1.400 ;
      RECT 29.680 0.560 29.940 1.400 ;
      RECT 30.190 0.560 30.450 1.155 ;
      RECT 30.700 0.560 30.960 1.400 ;
      RECT 31.210 0.560 31.470 0.735 ;
      RECT 33.680 0.560 33.940 1.400 ;
      RECT 34.190 0.560 34.450 1.400 ;
      RECT 31.720 0.600 31.980 1.100 ;
      RECT 32.230 0.600 32.490 1.100 ;
      RECT 32.740 0.600 33.000 1.100 ;
      RECT 26.860 0.710 27.020 2.440 ;
      RECT 5.310 0.735 5.570 1.155 ;
      RECT 6.330 0.735 6.590 1.400 ;
      RECT 7.350 0.735 7.610 1.155 ;
      RECT 8.370 0.735 8.630 1.400 ;
      RECT 9.650 0.735 9.910 0.900 ;
      RECT 10.145 0.735 10.420 0.900 ;
      RECT 11.180 0.735 11.455 0.900 ;
      RECT 11.690 0.735 11.950 0.900 ;
      RECT 12.970 0.735 13.230 1.400 ;
      RECT 13.990 0.735 14.250 1.155 ;
      RECT 15.010 0.735 15.270 1.400 ;
      RECT 16.030 0.735 16.290 1.155 ;
      RECT 17.035 0.735 17.325 0.945 ;
      RECT 18.055 0.735 18.345 0.945 ;
      RECT 19.075 0.735 19.365 0.945 ;
      RECT 23.810 0.735 24.070 1.400 ;
      RECT 24.830 0.735 25.090 1.400 ;
      RECT 31.195 0.735 31.485 0.945 ;
      RECT 9.650 0.900 10.420 1.060 ;
      RECT 11.180 0.900 11.950 1.060 ;
      RECT 17.050 0.945 17.310 1.400 ;
      RECT 18.070 0.945 18.330 1.400 ;
      RECT 19.090 0.945 19.350 1.400 ;
      RECT 31.210 0.945 31.470 1.400 ;
      RECT 9.650 1.060 9.910 1.400 ;
      RECT 10.160 1.060 10.420 1.400 ;
      RECT 11.180 1.060 11.440 1.400 ;
      RECT 11.690 1.060 11.950 1.400 ;
      RECT 32.280 1.100 32.440 3.580 ;
      RECT 2.235 1.155 2.525 1.365 ;
      RECT 3.255 1.155 3.545 1.365 ;
      RECT 4.275 1.155 4.565 1.365 ;
      RECT 5.295 1.155 5.585 1.365 ;
      RECT 7.335 1.155 7.625 1.365 ;
      RECT 13.975 1.155 14.265 1.365 ;
      RECT 16.015 1.155 16.305 1.365 ;
      RECT 21.755 1.155 22.045 1.365 ;
      RECT 25.325 1.155 25.615 1.180 ;
      RECT 26.285 1.155 26.575 1.180 ;
      RECT 30.175 1.155 30.465 1.365 ;
      RECT 25.325 1.180 26.575 1.340 ;
      RECT 25.325 1.340 25.615 1.365 ;
      RECT 26.285 1.340 26.575 1.365 ;
      RECT 2.250 1.365 2.510 1.400 ;
      RECT 3.270 1.365 3.530 1.400 ;
      RECT 4.290 1.365 4.550 1.400 ;
      RECT 5.310 1.365 5.570 1.400 ;
      RECT 7.350 1.365 7.610 1.400 ;
      RECT 13.990 1.365 14.250 1.400 ;
      RECT 16.030 1.365 16.290 1.400 ;
      RECT 21.770 1.365 22.030 1.400 ;
      RECT 30.190 1.365 30.450 1.400 ;
      RECT 1.790 1.400 1.950 2.100 ;
      RECT 2.810 1.400 2.970 2.100 ;
      RECT 3.830 1.400 3.990 2.100 ;
      RECT 4.850 1.400 5.010 2.100 ;
      RECT 5.870 1.400 6.030 2.100 ;
      RECT 6.890 1.400 7.050 2.100 ;
      RECT 7.910 1.400 8.070 2.100 ;
      RECT 9.060 1.400 9.220 2.820 ;
      RECT 12.380 1.400 12.540 1.680 ;
      RECT 13.530 1.400 13.690 2.100 ;
      RECT 14.550 1.400 14.710 2.100 ;
      RECT 15.570 1.400 15.730 2.100 ;
      RECT 16.590 1.400 16.750 2.100 ;
      RECT 17.610 1.400 17.770 2.100 ;
      RECT 18.630 1.400 18.790 2.100 ;
      RECT 19.650 1.400 19.810 2.100 ;
      RECT 21.820 1.400 21.980 2.060 ;
      RECT 22.840 1.400 23.000 2.440 ;
      RECT 23.860 1.400 24.020 2.440 ;
      RECT 24.880 1.400 25.040 2.440 ;
      RECT 28.650 1.400 28.810 2.440 ;
      RECT 29.730 1.400 29.890 2.035 ;
      RECT 34.240 1.400 34.400 2.415 ;
      RECT 3.185 1.655 3.615 1.865 ;
      RECT 6.245 1.655 6.675 1.865 ;
      RECT 9.565 1.655 9.995 1.680 ;
      RECT 11.165 1.655 11.455 1.680 ;
      RECT 12.955 1.655 13.245 1.680 ;
      RECT 14.925 1.655 15.355 1.865 ;
      RECT 17.985 1.655 18.415 1.865 ;
      RECT 31.195 1.655 31.485 1.680 ;
      RECT 32.655 1.655 33.085 1.865 ;
      RECT 34.685 1.655 34.975 1.680 ;
      RECT 37.245 1.655 37.535 1.680 ;
      RECT 1.070 1.680 1.330 1.840 ;
      RECT 9.555 1.680 9.995 1.840 ;
      RECT 10.670 1.680 10.930 1.840 ;
      RECT 11.165 1.680 12.045 1.840 ;
      RECT 12.380 1.680 13.245 1.840 ;
      RECT 20.270 1.680 20.530 1.840 ;
      RECT 22.250 1.680 22.510 1.840 ;
      RECT 23.270 1.680 23.530 1.840 ;
      RECT 24.320 1.680 24.580 1.840 ;
      RECT 26.330 1.680 26.590 1.840 ;
      RECT 28.110 1.680 28.370 1.840 ;
      RECT 29.200 1.680 29.460 1.840 ;
      RECT 30.220 1.680 31.485 1.840 ;
      RECT 31.750 1.680 32.010 1.840 ;
      RECT 34.685 1.680 35.280 1.840 ;
      RECT 35.590 1.680 35.850 1.840 ;
      RECT 36.300 1.680 36.560 1.840 ;
      RECT 36.940 1.680 37.535 1.840 ;
      RECT 1.120 1.840 1.280 2.820 ;
      RECT 9.565 1.840 9.995 1.865 ;
      RECT 10.720 1.840 10.880 2.060 ;
      RECT 11.165 1.840 11.455 1.865 ;
      RECT 12.380 1.840 12.540 2.440 ;
      RECT 12.955 1.840 13.245 1.865 ;
      RECT 20.320 1.840 20.480 3.200 ;
      RECT 22.300 1.840 22.460 2.440 ;
      RECT 23.320 1.840 23.480 2.440 ;
      RECT 24.370 1.840 24.530 2.795 ;
      RECT 26.380 1.840 26.540 2.440 ;
      RECT 28.160 1.840 28.320 2.440 ;
      RECT 29.250 1.840 29.410 2.440 ;
      RECT 30.270 1.840 30.430 2.795 ;
      RECT 31.195 1.840 31.485 1.865 ;
      RECT 31.800 1.840 31.960 2.060 ;
      RECT 34.685 1.840 34.975 1.865 ;
      RECT 36.350 1.840 36.510 4.820 ;
      RECT 37.245 1.840 37.535 1.865 ;
      RECT 11.805 2.035 12.095 2.060 ;
      RECT 21.245 2.035 21.535 2.060 ;
      RECT 29.665 2.035 29.955 2.245 ;
      RECT 30.685 2.035 30.975 2.060 ;
      RECT 10.720 2.060 12.095 2.220 ;
      RECT 21.245 2.060 21.980 2.220 ;
      RECT 30.685 2.060 31.960 2.220 ;
      RECT 1.790 2.100 8.070 2.260 ;
      RECT 13.530 2.100 19.810 2.260 ;
      RECT 11.805 2.220 12.095 2.245 ;
      RECT 21.245 2.220 21.535 2.245 ;
      RECT 21.820 2.220 21.980 3.580 ;
      RECT 30.685 2.220 30.975 2.245 ;
      RECT 31.800 2.220 31.960 3.200 ;
      RECT 29.730 2.245 29.890 3.580 ;
      RECT 8.485 2.415 8.775 2.440 ;
      RECT 9.635 2.415 9.925 2.440 ;
      RECT 12.825 2.415 13.115 2.440 ;
      RECT 34.175 2.415 34.465 2.625 ;
      RECT 5.870 2.440 8.775 2.600 ;
      RECT 9.635 2.440 12.540 2.600 ;
      RECT 12.825 2.440 19.300 2.600 ;
      RECT 22.300 2.440 23.000 2.600 ;
      RECT 23.320 2.440 24.020 2.600 ;
      RECT 24.880 2.440 26.540 2.600 ;
      RECT 26.860 2.440 28.320 2.600 ;
      RECT 28.650 2.440 29.410 2.600 ;
      RECT 5.870 2.600 6.030 3.200 ;
      RECT 8.485 2.600 8.775 2.625 ;
      RECT 9.635 2.600 9.925 2.625 ;
      RECT 12.380 2.600 12.540 2.820 ;
      RECT 12.825 2.600 13.115 2.625 ;
      RECT 19.140 2.600 19.300 2.795 ;
      RECT 22.300 2.600 22.460 3.200 ;
      RECT 22.840 2.600 23.000 3.580 ;
      RECT 23.320 2.600 23.480 3.175 ;
      RECT 23.860 2.600 24.020 3.580 ;
      RECT 24.880 2.600 25.040 3.580 ;
      RECT 26.380 2.600 26.540 3.200 ;
      RECT 26.860 2.600 27.020 3.670 ;
      RECT 28.160 2.600 28.320 3.200 ;
      RECT 28.650 2.600 28.810 3.570 ;
      RECT 29.250 2.600 29.410 3.200 ;
      RECT 34.240 2.625 34.400 3.580 ;
      RECT 5.295 2.795 5.585 2.820 ;
      RECT 7.335 2.795 7.625 2.820 ;
      RECT 7.975 2.795 8.265 2.820 ;
      RECT 10.655 2.795 10.945 2.820 ;
      RECT 14.485 2.795 14.775 2.820 ;
      RECT 17.035 2.795 17.325 2.820 ;
      RECT 18.565 2.795 18.855 2.820 ;
      RECT 19.075 2.795 19.365 2.820 ;
      RECT 24.305 2.795 24.595 3.005 ;
      RECT 30.175 2.795 30.465 3.005 ;
      RECT 1.120 2.820 5.585 2.980 ;
      RECT 7.335 2.820 10.945 2.980 ;
      RECT 12.380 2.820 14.070 2.980 ;
      RECT 14.485 2.820 17.325 2.980 ;
      RECT 18.565 2.820 19.365 2.980 ;
      RECT 1.120 2.980 1.280 3.200 ;
      RECT 5.295 2.980 5.585 3.005 ;
      RECT 7.335 2.980 7.625 3.005 ;
      RECT 7.975 2.980 8.265 3.005 ;
      RECT 9.060 2.980 9.220 3.580 ;
      RECT 10.655 2.980 10.945 3.005 ;
      RECT 12.380 2.980 12.540 3.580 ;
      RECT 13.910 2.980 14.070 3.580 ;
      RECT 14.485 2.980 14.775 3.005 ;
      RECT 17.035 2.980 17.325 3.005 ;
      RECT 18.565 2.980 18.855 3.005 ;
      RECT 19.075 2.980 19.365 3.005 ;
      RECT 24.370 3.005 24.530 3.200 ;
      RECT 30.270 3.005 30.430 3.200 ;
      RECT 3.255 3.175 3.545 3.200 ;
      RECT 6.315 3.175 6.605 3.200 ;
      RECT 8.485 3.175 8.775 3.200 ;
      RECT 11.165 3.175 11.455 3.200 ;
      RECT 14.995 3.175 15.285 3.200 ;
      RECT 15.505 3.175 15.795 3.200 ;
      RECT 16.015 3.175 16.305 3.200 ;
      RECT 23.285 3.175 23.575 3.200 ;
      RECT 1.070 3.200 1.330 3.360 ;
      RECT 3.255 3.200 6.030 3.360 ;
      RECT 6.315 3.200 8.775 3.360 ;
      RECT 9.490 3.200 12.110 3.360 ;
      RECT 14.340 3.200 15.795 3.360 ;
      RECT 16.015 3.200 20.530 3.360 ;
      RECT 22.250 3.200 22.510 3.360 ;
      RECT 23.270 3.200 23.575 3.360 ;
      RECT 24.320 3.200 24.580 3.360 ;
      RECT 26.330 3.200 26.590 3.360 ;
      RECT 28.110 3.200 28.370 3.360 ;
      RECT 29.200 3.200 29.460 3.360 ;
      RECT 30.220 3.200 30.480 3.360 ;
      RECT 31.750 3.200 32.010 3.360 ;
      RECT 3.255 3.360 3.545 3.385 ;
      RECT 6.315 3.360 6.605 3.385 ;
      RECT 8.485 3.360 8.775 3.385 ;
      RECT 11.165 3.360 11.455 3.385 ;
      RECT 14.995 3.360 15.285 3.385 ;
      RECT 15.505 3.360 15.795 3.385 ;
      RECT 16.015 3.360 16.305 3.385 ;
      RECT 23.285 3.360 23.575 3.385 ;
      RECT 7.465 3.545 7.755 3.755 ;
      RECT 30.685 3.545 30.975 3.755 ;
      RECT 31.705 3.545 31.995 3.755 ;
      RECT 27.320 3.570 27.580 3.730 ;
      RECT 28.600 3.570 28.860 3.730 ;
      RECT 1.100 3.580 1.360 4.420 ;
      RECT 6.970 3.580 7.230 4.420 ;
      RECT 7.990 3.580 8.250 4.420 ;
      RECT 8.500 3.580 8.760 4.420 ;
      RECT 9.010 3.580 9.270 4.420 ;
      RECT 9.520 3.580 9.780 4.420 ;
      RECT 11.820 3.580 12.080 4.420 ;
      RECT 12.330 3.580 12.590 4.420 ;
      RECT 12.840 3.580 13.100 4.420 ;
      RECT 13.350 3.580 13.610 4.420 ;
      RECT 13.860 3.580 14.120 4.420 ;
      RECT 14.370 3.580 14.630 4.420 ;
      RECT 20.240 3.580 20.500 4.420 ;
      RECT 21.260 3.580 21.520 4.420 ;
      RECT 21.770 3.580 22.030 4.420 ;
      RECT 22.280 3.580 22.540 4.420 ;
      RECT 22.790 3.580 23.050 4.420 ;
      RECT 23.300 3.580 23.560 4.420 ;
      RECT 23.810 3.580 24.070 4.420 ;
      RECT 24.320 3.580 24.580 4.420 ;
      RECT 24.830 3.580 25.090 4.420 ;
      RECT 25.340 3.580 25.600 4.420 ;
      RECT 29.170 3.580 29.430 4.420 ;
      RECT 29.680 3.580 29.940 4.420 ;
      RECT 30.190 3.580 30.450 4.420 ;
      RECT 31.210 3.580 31.470 4.420 ;
      RECT 32.230 3.580 32.490 3.895 ;
      RECT 32.740 3.580 33.000 3.645 ;
      RECT 33.680 3.580 33.940 4.420 ;
      RECT 34.190 3.580 34.450 4.420 ;
      RECT 34.700 3.580 34.960 4.420 ;
      RECT 14.995 3.645 15.285 3.670 ;
      RECT 19.585 3.645 19.875 3.670 ;
      RECT 32.725 3.645 33.015 3.855 ;
      RECT 14.995 3.670 19.875 3.830 ;
      RECT 26.300 3.670 26.560 3.830 ;
      RECT 26.810 3.670 27.070 3.830 ;
      RECT 27.370 3.730 27.530 4.820 ;
      RECT 7.480 3.755 7.740 4.420 ;
      RECT 30.700 3.755 30.960 4.420 ;
      RECT 31.720 3.755 31.980 4.420 ;
      RECT 14.995 3.830 15.285 3.855 ;
      RECT 19.585 3.830 19.875 3.855 ;
      RECT 26.350 3.830 26.510 4.820 ;
      RECT 32.740 3.855 33.000 4.420 ;
      RECT 32.215 3.895 32.505 4.105 ;
      RECT 32.230 4.105 32.490 4.420 ;
      RECT 10.655 4.385 10.945 4.410 ;
      RECT 11.165 4.385 11.455 4.410 ;
      RECT 14.995 4.385 15.285 4.410 ;
      RECT 15.505 4.385 15.795 4.410 ;
      RECT 17.035 4.385 17.325 4.410 ;
      RECT 19.585 4.385 19.875 4.410 ;
      RECT 28.075 4.385 28.365 4.410 ;
      RECT 28.585 4.385 28.875 4.410 ;
      RECT 10.655 4.410 11.455 4.570 ;
      RECT 14.995 4.410 15.795 4.570 ;
      RECT 17.035 4.410 19.875 4.570 ;
      RECT 28.075 4.410 28.875 4.570 ;
      RECT 1.150 4.420 1.310 4.820 ;
      RECT 7.020 4.420 7.180 4.820 ;
      RECT 8.040 4.420 8.200 4.820 ;
      RECT 8.550 4.420 8.710 4.820 ;
      RECT 9.570 4.420 9.730 4.820 ;
      RECT 11.870 4.420 12.030 4.820 ;
      RECT 12.890 4.420 13.050 4.820 ;
      RECT 13.400 4.420 13.560 4.820 ;
      RECT 14.420 4.420 14.580 4.820 ;
      RECT 20.290 4.420 20.450 4.820 ;
      RECT 21.310 4.420 21.470 4.820 ;
      RECT 22.330 4.420 22.490 4.820 ;
      RECT 23.350 4.420 23.510 4.820 ;
      RECT 24.370 4.420 24.530 4.820 ;
      RECT 25.390 4.420 25.550 4.820 ;
      RECT 29.220 4.420 29.380 4.820 ;
      RECT 30.240 4.420 30.400 4.820 ;
      RECT 31.260 4.420 31.420 4.820 ;
      RECT 33.730 4.420 33.890 4.820 ;
      RECT 34.750 4.420 34.910 4.820 ;
      RECT 10.655 4.570 10.945 4.595 ;
      RECT 11.165 4.570 11.455 4.595 ;
      RECT 14.995 4.570 15.285 4.595 ;
      RECT 15.505 4.570 15.795 4.595 ;
      RECT 17.035 4.570 17.325 4.595 ;
      RECT 19.585 4.570 19.875 4.595 ;
      RECT 28.075 4.570 28.365 4.595 ;
      RECT 28.585 4.570 28.875 4.595 ;
    LAYER Metal2 ;
      RECT 5.295 0.530 7.625 0.730 ;
      RECT 8.485 0.530 9.795 0.730 ;
      RECT 10.145 0.530 11.455 0.730 ;
      RECT 11.805 0.530 13.115 0.730 ;
      RECT 13.975 0.530 16.305 0.730 ;
      RECT 23.795 0.530 25.105 0.730 ;
      RECT 26.840 0.750 30.930 0.950 ;
      RECT 26.840 0.950 27.040 1.160 ;
      RECT 30.730 0.950 30.930 1.160 ;
      RECT 5.340 1.115 5.540 3.045 ;
      RECT 7.380 1.115 7.580 3.045 ;
      RECT 16.060 1.115 16.260 3.425 ;
      RECT 8.530 1.160 12.560 1.360 ;
      RECT 13.510 1.160 14.265 1.360 ;
      RECT 21.755 1.160 25.615 1.360 ;
      RECT 26.285 1.160 27.040 1.360 ;
      RECT 30.730 1.160 33.910 1.360 ;
      RECT 8.530 1.360 8.730 2.665 ;
      RECT 12.360 1.360 12.560 2.420 ;
      RECT 13.510 1.360 13.710 1.660 ;
      RECT 33.710 1.360 33.910 1.660 ;
      RECT 3.300 1.615 3.500 3.425 ;
      RECT 6.360 1.615 6.560 3.425 ;
      RECT 9.680 1.615 9.880 3.180 ;
      RECT 15.040 1.615 15.240 3.425 ;
      RECT 32.770 1.615 32.970 1.660 ;
      RECT 10.700 1.660 11.455 1.860 ;
      RECT 12.955 1.660 13.710 1.860 ;
      RECT 18.055 1.660 18.810 1.860 ;
      RECT 31.195 1.660 32.970 1.860 ;
      RECT 33.710 1.660 37.535 1.860 ;
      RECT 10.700 1.860 10.900 4.635 ;
      RECT 18.610 1.860 18.810 3.045 ;
      RECT 32.770 1.860 32.970 2.420 ;
      RECT 11.850 1.995 12.050 3.180 ;
      RECT 14.020 2.040 14.730 2.240 ;
      RECT 19.120 2.040 21.535 2.240 ;
      RECT 29.665 2.040 30.975 2.240 ;
      RECT 14.020 2.240 14.220 3.180 ;
      RECT 14.530 2.240 14.730 3.045 ;
      RECT 19.120 2.240 19.320 3.045 ;
      RECT 12.360 2.420 13.115 2.620 ;
      RECT 31.750 2.420 32.460 2.620 ;
      RECT 32.770 2.420 34.465 2.620 ;
      RECT 31.750 2.620 31.950 3.550 ;
      RECT 32.260 2.620 32.460 3.180 ;
      RECT 8.020 2.755 8.220 3.550 ;
      RECT 17.080 2.755 17.280 4.635 ;
      RECT 24.305 2.800 30.465 3.000 ;
      RECT 11.210 3.135 11.410 3.650 ;
      RECT 15.550 3.135 15.750 4.635 ;
      RECT 8.485 3.180 9.880 3.380 ;
      RECT 11.850 3.180 14.220 3.380 ;
      RECT 19.630 3.180 23.575 3.380 ;
      RECT 32.260 3.180 32.970 3.380 ;
      RECT 19.630 3.380 19.830 3.895 ;
      RECT 32.770 3.380 32.970 3.895 ;
      RECT 7.465 3.550 8.220 3.750 ;
      RECT 30.685 3.550 31.995 3.750 ;
      RECT 11.210 3.650 15.285 3.850 ;
      RECT 32.260 3.855 32.460 4.390 ;
      RECT 11.165 4.390 15.285 4.590 ;
      RECT 19.585 4.390 28.365 4.590 ;
      RECT 28.585 4.390 32.460 4.590 ;
  END
END dcsl_sense_ph

END LIBRARY
