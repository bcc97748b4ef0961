# Generated file, do not edit. Made by
#   python -m witrail lef build/gds/wake_drv.gds --cell wake_drv --symbol xschem/wake_drv.sym --power VDDL,VDDH --ground VSS -o FILE
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wake_drv
  CLASS BLOCK ;
  ORIGIN 0.880 1.310 ;
  FOREIGN wake_drv 0.000 0.000 ;
  SIZE 33.070 BY 11.430 ;
  SYMMETRY X Y ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -0.050 3.240 11.325 3.440 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 25.200 0.000 25.900 2.000 ;
        RECT 25.200 4.680 25.900 8.680 ;
        RECT 25.450 2.000 30.300 4.680 ;
        RECT 26.220 0.000 26.920 2.000 ;
        RECT 26.220 4.680 26.920 8.680 ;
        RECT 27.240 0.000 27.940 2.000 ;
        RECT 27.240 4.680 27.940 8.680 ;
        RECT 28.260 0.000 28.960 2.000 ;
        RECT 28.260 4.680 28.960 8.680 ;
        RECT 29.280 0.000 29.980 2.000 ;
        RECT 29.280 4.680 29.980 8.680 ;
        RECT 30.300 0.000 31.000 2.000 ;
        RECT 30.300 2.000 30.750 4.680 ;
        RECT 30.300 4.680 31.000 8.680 ;
    END
  END OUT
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -0.070 9.010 1.390 9.310 ;
        RECT 0.045 7.120 0.255 9.010 ;
        RECT 1.065 7.120 1.275 9.010 ;
    END
  END VDDL
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 18.190 8.930 31.310 10.090 ;
        RECT 24.940 4.680 25.140 8.930 ;
        RECT 25.960 4.680 26.160 8.930 ;
        RECT 26.980 4.680 27.180 8.930 ;
        RECT 28.000 4.680 28.200 8.930 ;
        RECT 29.020 4.680 29.220 8.930 ;
        RECT 30.040 4.680 30.240 8.930 ;
        RECT 31.060 4.680 31.260 8.930 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 18.860 -1.280 31.310 -0.250 ;
        RECT 24.940 -0.250 25.140 2.000 ;
        RECT 25.960 -0.250 26.160 2.000 ;
        RECT 26.980 -0.250 27.180 2.000 ;
        RECT 28.000 -0.250 28.200 2.000 ;
        RECT 29.020 -0.250 29.220 2.000 ;
        RECT 30.040 -0.250 30.240 2.000 ;
        RECT 31.060 -0.250 31.260 2.000 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.850 -1.280 32.160 -0.980 ;
      RECT -0.850 -0.980 -0.550 9.790 ;
      RECT -0.850 9.790 31.860 10.090 ;
      RECT 0.045 -0.980 0.255 1.560 ;
      RECT 0.045 1.760 0.765 2.060 ;
      RECT 0.045 6.620 1.275 6.920 ;
      RECT 0.555 0.000 0.765 1.560 ;
      RECT 0.555 7.120 0.765 8.680 ;
      RECT 1.355 -0.980 1.565 0.285 ;
      RECT 1.355 0.485 2.135 0.785 ;
      RECT 1.925 -0.145 2.135 0.285 ;
      RECT 2.725 0.000 2.935 0.560 ;
      RECT 2.725 0.760 4.315 1.060 ;
      RECT 3.670 9.010 31.380 9.310 ;
      RECT 3.785 7.120 5.015 7.420 ;
      RECT 3.785 7.620 3.995 9.010 ;
      RECT 4.105 0.000 4.315 0.560 ;
      RECT 4.295 7.620 4.505 8.680 ;
      RECT 4.805 7.620 5.015 9.010 ;
      RECT 4.905 -0.980 5.115 0.360 ;
      RECT 4.905 0.560 5.625 0.860 ;
      RECT 5.415 -0.070 5.625 0.360 ;
      RECT 5.605 7.895 7.255 8.195 ;
      RECT 5.605 8.395 5.815 9.010 ;
      RECT 6.215 0.000 6.425 1.060 ;
      RECT 6.215 1.260 7.150 1.560 ;
      RECT 6.725 -0.980 6.935 1.060 ;
      RECT 7.045 8.395 7.255 8.825 ;
      RECT 7.235 0.000 7.445 1.060 ;
      RECT 7.530 1.260 7.955 1.560 ;
      RECT 7.745 0.000 7.955 1.060 ;
      RECT 7.845 7.820 8.565 8.120 ;
      RECT 7.845 8.320 8.055 9.010 ;
      RECT 8.355 8.320 8.565 8.750 ;
      RECT 8.645 0.000 8.855 1.060 ;
      RECT 8.645 1.260 9.580 1.560 ;
      RECT 9.155 -0.980 9.365 1.060 ;
      RECT 9.155 7.520 10.385 7.820 ;
      RECT 9.155 8.025 9.365 8.680 ;
      RECT 9.665 0.000 9.875 1.060 ;
      RECT 9.665 8.320 9.875 9.010 ;
      RECT 9.960 1.260 10.385 1.560 ;
      RECT 10.175 0.000 10.385 1.060 ;
      RECT 10.175 8.320 10.385 8.750 ;
      RECT 11.075 -0.980 11.285 0.360 ;
      RECT 11.075 0.760 11.500 1.060 ;
      RECT 11.075 7.820 11.795 8.120 ;
      RECT 11.075 8.320 11.285 9.010 ;
      RECT 11.585 -0.070 11.795 0.360 ;
      RECT 11.585 8.320 11.795 8.750 ;
      RECT 11.880 0.760 12.305 1.060 ;
      RECT 12.095 -0.050 12.305 0.555 ;
      RECT 12.385 7.520 13.615 7.820 ;
      RECT 12.385 8.025 12.595 8.680 ;
      RECT 12.895 8.320 13.105 9.010 ;
      RECT 12.995 -0.980 13.205 0.285 ;
      RECT 12.995 0.485 15.645 0.785 ;
      RECT 13.405 8.320 13.615 8.750 ;
      RECT 14.305 7.820 15.025 8.120 ;
      RECT 14.305 8.320 14.515 9.010 ;
      RECT 14.815 8.320 15.025 8.750 ;
      RECT 15.435 -0.145 15.645 0.285 ;
      RECT 15.615 7.520 16.335 7.820 ;
      RECT 15.615 8.020 15.825 9.010 ;
      RECT 16.125 8.020 16.335 8.680 ;
      RECT 16.335 0.000 16.545 1.555 ;
      RECT 16.335 1.760 16.760 2.060 ;
      RECT 16.845 0.000 17.055 1.060 ;
      RECT 16.925 7.820 17.645 8.120 ;
      RECT 16.925 8.320 17.135 9.010 ;
      RECT 17.140 1.760 18.315 2.060 ;
      RECT 17.435 8.320 17.645 8.750 ;
      RECT 17.475 -0.980 17.685 1.060 ;
      RECT 18.105 0.000 18.315 1.060 ;
      RECT 18.235 6.300 18.660 6.600 ;
      RECT 18.235 7.620 18.445 8.680 ;
      RECT 18.745 7.620 18.955 9.010 ;
      RECT 18.905 0.000 19.115 0.560 ;
      RECT 18.905 2.080 19.330 2.380 ;
      RECT 19.040 6.300 19.975 6.600 ;
      RECT 19.255 6.805 19.465 8.680 ;
      RECT 19.415 -0.800 19.625 0.560 ;
      RECT 19.710 2.080 20.135 2.380 ;
      RECT 19.765 6.880 19.975 9.010 ;
      RECT 19.925 0.000 20.135 1.875 ;
      RECT 20.565 6.230 24.345 6.530 ;
      RECT 20.565 6.730 20.775 9.010 ;
      RECT 20.825 -0.800 21.035 1.710 ;
      RECT 20.825 1.910 23.075 2.210 ;
      RECT 21.075 6.730 21.285 8.680 ;
      RECT 21.335 0.000 21.545 1.710 ;
      RECT 21.585 6.730 21.795 9.010 ;
      RECT 21.845 -0.800 22.055 1.710 ;
      RECT 22.095 6.730 22.305 8.680 ;
      RECT 22.355 0.000 22.565 1.710 ;
      RECT 22.605 6.730 22.815 9.010 ;
      RECT 22.865 -0.800 23.075 1.710 ;
      RECT 23.115 6.730 23.325 8.680 ;
      RECT 23.625 6.730 23.835 9.010 ;
      RECT 24.135 6.730 24.345 8.680 ;
      RECT 24.935 -0.800 25.145 2.060 ;
      RECT 24.935 2.260 25.235 4.120 ;
      RECT 24.935 4.120 31.265 4.420 ;
      RECT 24.935 4.620 25.145 9.010 ;
      RECT 25.235 2.260 31.265 2.560 ;
      RECT 25.445 0.000 25.655 2.060 ;
      RECT 25.445 4.620 25.655 8.680 ;
      RECT 25.955 -0.800 26.165 2.060 ;
      RECT 25.955 4.620 26.165 9.010 ;
      RECT 26.465 0.000 26.675 2.060 ;
      RECT 26.465 4.620 26.675 8.680 ;
      RECT 26.975 -0.800 27.185 2.060 ;
      RECT 26.975 4.620 27.185 9.010 ;
      RECT 27.485 0.000 27.695 2.060 ;
      RECT 27.485 4.620 27.695 8.680 ;
      RECT 27.995 -0.800 28.205 2.060 ;
      RECT 27.995 4.620 28.205 9.010 ;
      RECT 28.505 0.000 28.715 2.060 ;
      RECT 28.505 4.620 28.715 8.680 ;
      RECT 29.015 -0.800 29.225 2.060 ;
      RECT 29.015 4.620 29.225 9.010 ;
      RECT 29.525 0.000 29.735 2.060 ;
      RECT 29.525 4.620 29.735 8.680 ;
      RECT 30.035 -0.800 30.245 2.060 ;
      RECT 30.035 4.620 30.245 9.010 ;
      RECT 30.545 0.000 30.755 2.060 ;
      RECT 30.545 4.620 30.755 8.680 ;
      RECT 31.055 -0.800 31.265 2.060 ;
      RECT 31.055 4.620 31.265 9.010 ;
      RECT 31.860 -0.980 32.160 10.090 ;
    LAYER Metal2 ;
      RECT 0.005 7.170 1.315 7.370 ;
      RECT 0.050 1.765 0.250 2.485 ;
      RECT 0.050 6.195 0.250 6.915 ;
      RECT 0.235 1.310 0.955 1.510 ;
      RECT 0.300 7.580 1.020 7.780 ;
      RECT 0.415 4.060 17.390 4.260 ;
      RECT 0.825 3.650 1.605 3.850 ;
      RECT 1.360 0.490 1.560 1.210 ;
      RECT 1.605 0.035 2.325 0.235 ;
      RECT 1.725 4.470 5.975 4.670 ;
      RECT 2.685 0.310 4.355 0.510 ;
      RECT 2.685 3.650 4.035 3.850 ;
      RECT 2.730 0.765 2.930 1.485 ;
      RECT 3.745 7.670 5.055 7.870 ;
      RECT 3.790 6.695 3.990 7.415 ;
      RECT 4.040 8.080 4.760 8.280 ;
      RECT 4.910 0.565 5.110 1.285 ;
      RECT 5.095 0.110 5.815 0.310 ;
      RECT 5.275 6.110 8.095 6.310 ;
      RECT 5.730 7.470 5.930 8.190 ;
      RECT 6.175 0.810 7.485 1.010 ;
      RECT 6.220 1.265 6.420 1.985 ;
      RECT 6.725 8.445 7.445 8.645 ;
      RECT 7.475 0.400 8.195 0.600 ;
      RECT 7.490 5.290 17.205 5.490 ;
      RECT 7.535 1.265 7.735 1.985 ;
      RECT 7.850 7.395 8.050 8.115 ;
      RECT 7.900 4.470 11.735 4.670 ;
      RECT 8.035 8.370 8.755 8.570 ;
      RECT 8.605 0.810 9.915 1.010 ;
      RECT 8.650 1.265 8.850 1.985 ;
      RECT 8.965 8.070 9.685 8.270 ;
      RECT 9.015 3.650 19.155 3.850 ;
      RECT 9.470 7.095 9.670 7.815 ;
      RECT 9.905 0.400 10.625 0.600 ;
      RECT 9.905 8.370 10.625 8.570 ;
      RECT 9.965 1.265 10.165 1.985 ;
      RECT 10.330 5.700 14.965 5.900 ;
      RECT 11.080 0.765 11.280 1.485 ;
      RECT 11.080 7.395 11.280 8.115 ;
      RECT 11.265 8.370 11.985 8.570 ;
      RECT 11.825 0.310 12.545 0.510 ;
      RECT 11.885 0.765 12.085 1.485 ;
      RECT 12.195 8.070 12.915 8.270 ;
      RECT 13.000 0.490 13.200 1.210 ;
      RECT 13.135 8.370 13.855 8.570 ;
      RECT 13.410 7.095 13.610 7.815 ;
      RECT 14.310 7.395 14.510 8.115 ;
      RECT 14.495 8.370 15.215 8.570 ;
      RECT 15.165 0.035 15.885 0.235 ;
      RECT 15.620 7.095 15.820 7.815 ;
      RECT 15.805 8.070 16.525 8.270 ;
      RECT 16.095 1.310 16.815 1.510 ;
      RECT 16.550 1.765 16.750 2.485 ;
      RECT 16.805 0.810 18.355 1.010 ;
      RECT 16.960 7.395 17.160 8.115 ;
      RECT 17.115 8.370 17.835 8.570 ;
      RECT 17.145 1.765 17.345 2.485 ;
      RECT 18.045 7.670 19.975 7.870 ;
      RECT 18.190 8.930 31.310 10.090 ;
      RECT 18.240 5.875 18.440 6.595 ;
      RECT 18.715 0.310 20.135 0.510 ;
      RECT 18.860 -1.280 31.310 -0.250 ;
      RECT 18.910 2.085 19.110 2.805 ;
      RECT 19.000 4.470 21.075 4.670 ;
      RECT 19.000 6.850 19.720 7.050 ;
      RECT 19.655 1.630 20.375 1.830 ;
      RECT 19.670 3.240 20.390 3.440 ;
      RECT 19.715 2.085 19.915 2.805 ;
      RECT 19.715 5.875 19.915 6.595 ;
      RECT 20.830 1.915 21.030 2.635 ;
      RECT 20.830 5.805 21.030 6.525 ;
      RECT 21.035 6.780 24.385 6.980 ;
      RECT 21.295 1.460 22.605 1.660 ;
      RECT 21.295 3.240 24.985 3.440 ;
      RECT 24.940 -0.250 25.140 2.000 ;
      RECT 24.940 4.680 25.140 8.930 ;
      RECT 24.985 2.265 25.185 4.415 ;
      RECT 25.185 3.240 25.230 3.440 ;
      RECT 25.360 4.645 25.740 5.025 ;
      RECT 25.360 5.875 25.740 6.255 ;
      RECT 25.360 7.105 25.740 7.485 ;
      RECT 25.360 8.335 25.740 8.715 ;
      RECT 25.450 0.000 25.650 2.000 ;
      RECT 25.960 -0.250 26.160 2.000 ;
      RECT 25.960 4.680 26.160 8.930 ;
      RECT 26.380 4.645 26.760 5.025 ;
      RECT 26.380 5.875 26.760 6.255 ;
      RECT 26.380 7.105 26.760 7.485 ;
      RECT 26.380 8.335 26.760 8.715 ;
      RECT 26.470 0.000 26.670 2.000 ;
      RECT 26.980 -0.250 27.180 2.000 ;
      RECT 26.980 4.680 27.180 8.930 ;
      RECT 27.400 4.645 27.780 5.025 ;
      RECT 27.400 5.875 27.780 6.255 ;
      RECT 27.400 7.105 27.780 7.485 ;
      RECT 27.400 8.335 27.780 8.715 ;
      RECT 27.490 0.000 27.690 2.000 ;
      RECT 28.000 -0.250 28.200 2.000 ;
      RECT 28.000 4.680 28.200 8.930 ;
      RECT 28.420 4.645 28.800 5.025 ;
      RECT 28.420 5.875 28.800 6.255 ;
      RECT 28.420 7.105 28.800 7.485 ;
      RECT 28.420 8.335 28.800 8.715 ;
      RECT 28.510 0.000 28.710 2.000 ;
      RECT 29.020 -0.250 29.220 2.000 ;
      RECT 29.020 4.680 29.220 8.930 ;
      RECT 29.440 4.645 29.820 5.025 ;
      RECT 29.440 5.875 29.820 6.255 ;
      RECT 29.440 7.105 29.820 7.485 ;
      RECT 29.440 8.335 29.820 8.715 ;
      RECT 29.530 0.000 29.730 2.000 ;
      RECT 30.040 -0.250 30.240 2.000 ;
      RECT 30.040 4.680 30.240 8.930 ;
      RECT 30.460 4.645 30.840 5.025 ;
      RECT 30.460 5.875 30.840 6.255 ;
      RECT 30.460 7.105 30.840 7.485 ;
      RECT 30.460 8.335 30.840 8.715 ;
      RECT 30.550 0.000 30.750 2.000 ;
      RECT 31.060 -0.250 31.260 2.000 ;
      RECT 31.060 4.680 31.260 8.930 ;
    LAYER Metal3 ;
      RECT 0.050 1.765 0.250 6.915 ;
      RECT 0.460 1.265 0.660 7.825 ;
      RECT 0.870 3.605 1.070 7.415 ;
      RECT 1.360 0.490 1.560 3.895 ;
      RECT 1.770 -0.010 1.970 4.715 ;
      RECT 2.730 0.765 2.930 3.895 ;
      RECT 3.140 0.265 3.340 4.715 ;
      RECT 3.790 3.605 3.990 7.915 ;
      RECT 4.200 4.425 4.400 8.325 ;
      RECT 4.910 0.565 5.110 4.715 ;
      RECT 5.320 0.065 5.520 6.355 ;
      RECT 5.730 4.425 5.930 8.190 ;
      RECT 6.220 1.265 6.420 3.485 ;
      RECT 6.770 6.065 6.970 8.690 ;
      RECT 7.535 1.265 7.735 5.535 ;
      RECT 7.850 6.065 8.050 8.115 ;
      RECT 7.945 0.355 8.145 4.715 ;
      RECT 8.260 5.245 8.460 8.615 ;
      RECT 8.650 1.265 8.850 4.305 ;
      RECT 9.060 3.605 9.260 8.315 ;
      RECT 9.470 4.425 9.670 7.815 ;
      RECT 9.950 4.425 10.150 8.615 ;
      RECT 9.965 1.265 10.165 3.895 ;
      RECT 10.375 0.355 10.575 5.945 ;
      RECT 11.080 0.765 11.280 3.485 ;
      RECT 11.080 5.245 11.280 8.115 ;
      RECT 11.490 4.425 11.690 8.615 ;
      RECT 11.885 0.765 12.085 3.895 ;
      RECT 12.295 0.265 12.495 8.315 ;
      RECT 13.000 0.490 13.200 5.535 ;
      RECT 13.410 5.655 13.610 8.615 ;
      RECT 14.310 3.605 14.510 8.115 ;
      RECT 14.720 5.655 14.920 8.615 ;
      RECT 15.210 -0.010 15.410 3.895 ;
      RECT 15.620 3.605 15.820 7.815 ;
      RECT 16.030 5.245 16.230 8.315 ;
      RECT 16.140 1.265 16.340 3.895 ;
      RECT 16.550 1.765 16.750 5.535 ;
      RECT 16.960 5.245 17.160 8.115 ;
      RECT 17.145 1.765 17.345 4.305 ;
      RECT 17.555 3.605 17.755 8.615 ;
      RECT 18.240 3.605 18.440 6.595 ;
      RECT 18.910 2.085 19.110 3.895 ;
      RECT 19.045 4.425 19.245 7.095 ;
      RECT 19.715 0.265 19.915 7.915 ;
      RECT 20.125 1.585 20.325 4.715 ;
      RECT 20.830 1.915 21.030 6.525 ;
      RECT 21.340 1.415 21.540 7.025 ;
      RECT 21.750 1.415 21.950 7.025 ;
      RECT 22.160 1.415 22.360 7.025 ;
      RECT 25.360 4.645 25.740 5.025 ;
      RECT 25.360 5.875 25.740 6.255 ;
      RECT 25.360 7.105 25.740 7.485 ;
      RECT 25.360 8.335 25.740 8.715 ;
      RECT 25.450 0.000 25.650 2.000 ;
      RECT 26.380 4.645 26.760 5.025 ;
      RECT 26.380 5.875 26.760 6.255 ;
      RECT 26.380 7.105 26.760 7.485 ;
      RECT 26.380 8.335 26.760 8.715 ;
      RECT 26.470 0.000 26.670 2.000 ;
      RECT 27.400 4.645 27.780 5.025 ;
      RECT 27.400 5.875 27.780 6.255 ;
      RECT 27.400 7.105 27.780 7.485 ;
      RECT 27.400 8.335 27.780 8.715 ;
      RECT 27.490 0.000 27.690 2.000 ;
      RECT 28.420 4.645 28.800 5.025 ;
      RECT 28.420 5.875 28.800 6.255 ;
      RECT 28.420 7.105 28.800 7.485 ;
      RECT 28.420 8.335 28.800 8.715 ;
      RECT 28.510 0.000 28.710 2.000 ;
      RECT 29.440 4.645 29.820 5.025 ;
      RECT 29.440 5.875 29.820 6.255 ;
      RECT 29.440 7.105 29.820 7.485 ;
      RECT 29.440 8.335 29.820 8.715 ;
      RECT 29.530 0.000 29.730 2.000 ;
      RECT 30.460 4.645 30.840 5.025 ;
      RECT 30.460 5.875 30.840 6.255 ;
      RECT 30.460 7.105 30.840 7.485 ;
      RECT 30.460 8.335 30.840 8.715 ;
      RECT 30.550 0.000 30.750 2.000 ;
    LAYER Metal4 ;
      RECT 24.890 -1.280 31.310 -0.250 ;
      RECT 24.890 8.930 31.310 10.090 ;
    LAYER Metal5 ;
      RECT 24.890 -1.280 31.310 -0.250 ;
      RECT 24.890 8.930 31.310 10.090 ;
      RECT 25.450 2.000 30.750 4.680 ;
  END
END wake_drv

END LIBRARY
