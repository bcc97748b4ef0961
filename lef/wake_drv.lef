# Generated file, do not edit. Made by
#   python -m witrail lef build/gds/wake_drv.gds --cell wake_drv --symbol xschem/wake_drv.sym --power VDDL,VDDH --ground VSS -o FILE
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wake_drv
  CLASS BLOCK ;
  ORIGIN 0.880 1.310 ;
  FOREIGN wake_drv 0.000 0.000 ;
  SIZE 34.520 BY 11.430 ;
  SYMMETRY X Y ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT -0.050 4.470 15.680 4.670 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 26.650 0.000 27.350 2.000 ;
        RECT 26.650 4.680 27.350 8.680 ;
        RECT 26.900 2.000 31.750 4.680 ;
        RECT 27.670 0.000 28.370 2.000 ;
        RECT 27.670 4.680 28.370 8.680 ;
        RECT 28.690 0.000 29.390 2.000 ;
        RECT 28.690 4.680 29.390 8.680 ;
        RECT 29.710 0.000 30.410 2.000 ;
        RECT 29.710 4.680 30.410 8.680 ;
        RECT 30.730 0.000 31.430 2.000 ;
        RECT 30.730 4.680 31.430 8.680 ;
        RECT 31.750 0.000 32.450 2.000 ;
        RECT 31.750 2.000 32.200 4.680 ;
        RECT 31.750 4.680 32.450 8.680 ;
    END
  END OUT
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT -0.070 9.010 2.410 9.310 ;
        RECT 0.555 7.120 0.765 9.010 ;
        RECT 1.575 7.120 1.785 9.010 ;
    END
  END VDDL
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 19.620 8.930 32.760 10.090 ;
        RECT 26.390 4.680 26.590 8.930 ;
        RECT 27.410 4.680 27.610 8.930 ;
        RECT 28.430 4.680 28.630 8.930 ;
        RECT 29.450 4.680 29.650 8.930 ;
        RECT 30.470 4.680 30.670 8.930 ;
        RECT 31.490 4.680 31.690 8.930 ;
        RECT 32.510 4.680 32.710 8.930 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal3 ;
        RECT 21.580 -1.280 32.760 -0.250 ;
        RECT 26.390 -0.250 26.590 2.000 ;
        RECT 27.410 -0.250 27.610 2.000 ;
        RECT 28.430 -0.250 28.630 2.000 ;
        RECT 29.450 -0.250 29.650 2.000 ;
        RECT 30.470 -0.250 30.670 2.000 ;
        RECT 31.490 -0.250 31.690 2.000 ;
        RECT 32.510 -0.250 32.710 2.000 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.850 -1.280 33.610 -0.980 ;
      RECT -0.850 -0.980 -0.550 9.790 ;
      RECT -0.850 9.790 33.310 10.090 ;
      RECT 0.045 -0.980 0.255 1.560 ;
      RECT 0.045 1.760 0.765 2.060 ;
      RECT 0.045 6.620 2.295 6.920 ;
      RECT 0.045 7.120 0.255 8.680 ;
      RECT 0.555 0.000 0.765 1.560 ;
      RECT 1.065 7.120 1.275 8.680 ;
      RECT 1.355 0.000 1.565 0.560 ;
      RECT 1.355 0.760 2.945 1.060 ;
      RECT 2.085 7.120 2.295 8.680 ;
      RECT 2.735 0.000 2.945 0.560 ;
      RECT 3.535 -0.980 3.745 0.285 ;
      RECT 3.535 0.485 4.315 0.785 ;
      RECT 4.105 -0.145 4.315 0.285 ;
      RECT 4.690 9.010 32.830 9.310 ;
      RECT 4.805 7.120 6.035 7.420 ;
      RECT 4.805 7.620 5.015 8.680 ;
      RECT 4.905 -0.980 5.115 0.360 ;
      RECT 4.905 0.560 5.625 0.860 ;
      RECT 5.315 7.620 5.525 9.010 ;
      RECT 5.415 -0.070 5.625 0.360 ;
      RECT 5.825 7.620 6.035 8.680 ;
      RECT 6.215 0.000 6.425 1.480 ;
      RECT 6.215 1.760 7.150 2.060 ;
      RECT 6.625 7.895 8.275 8.195 ;
      RECT 6.625 8.395 6.835 9.010 ;
      RECT 6.725 0.000 6.935 1.555 ;
      RECT 7.235 0.000 7.445 1.060 ;
      RECT 7.530 1.760 7.955 2.060 ;
      RECT 7.745 -0.980 7.955 1.060 ;
      RECT 8.065 8.395 8.275 8.825 ;
      RECT 8.545 -0.980 8.755 0.285 ;
      RECT 8.545 0.485 11.195 0.785 ;
      RECT 8.865 6.920 9.800 7.220 ;
      RECT 8.865 7.425 9.075 8.680 ;
      RECT 9.375 8.320 9.585 9.010 ;
      RECT 9.885 8.320 10.095 8.750 ;
      RECT 10.180 6.920 10.605 7.220 ;
      RECT 10.395 8.320 10.605 9.010 ;
      RECT 10.985 -0.145 11.195 0.285 ;
      RECT 11.195 7.520 12.425 7.820 ;
      RECT 11.195 8.025 11.405 8.680 ;
      RECT 11.705 8.320 11.915 9.010 ;
      RECT 11.785 0.000 11.995 1.480 ;
      RECT 11.785 1.760 12.720 2.060 ;
      RECT 12.215 8.320 12.425 8.750 ;
      RECT 12.295 0.000 12.505 1.555 ;
      RECT 12.805 0.000 13.015 1.060 ;
      RECT 13.100 1.760 13.525 2.060 ;
      RECT 13.115 7.820 13.835 8.120 ;
      RECT 13.115 8.320 13.325 8.750 ;
      RECT 13.315 -0.980 13.525 1.060 ;
      RECT 13.625 8.320 13.835 9.010 ;
      RECT 14.115 0.000 14.325 1.980 ;
      RECT 14.115 2.260 15.050 2.560 ;
      RECT 14.425 7.520 15.145 7.820 ;
      RECT 14.425 8.020 14.635 9.010 ;
      RECT 14.625 -0.980 14.835 1.980 ;
      RECT 14.935 8.020 15.145 8.680 ;
      RECT 15.135 0.000 15.345 0.860 ;
      RECT 15.430 2.260 17.600 2.560 ;
      RECT 15.645 0.000 15.855 0.860 ;
      RECT 15.735 7.120 16.455 7.420 ;
      RECT 15.735 7.620 15.945 9.010 ;
      RECT 16.155 0.000 16.365 0.860 ;
      RECT 16.245 7.620 16.455 8.680 ;
      RECT 16.665 0.000 16.875 0.860 ;
      RECT 17.045 7.820 17.765 8.120 ;
      RECT 17.045 8.320 17.255 9.010 ;
      RECT 17.175 0.000 17.385 0.860 ;
      RECT 17.555 8.320 17.765 8.750 ;
      RECT 17.685 0.000 17.895 0.860 ;
      RECT 17.980 2.260 18.405 2.560 ;
      RECT 18.195 0.000 18.405 1.055 ;
      RECT 18.355 7.820 19.075 8.120 ;
      RECT 18.355 8.320 18.565 8.750 ;
      RECT 18.865 8.320 19.075 9.010 ;
      RECT 19.195 0.000 19.405 0.660 ;
      RECT 19.195 1.260 19.620 1.560 ;
      RECT 19.665 6.300 20.090 6.600 ;
      RECT 19.665 7.620 19.875 8.680 ;
      RECT 19.705 0.000 19.915 0.660 ;
      RECT 19.905 1.260 20.225 1.560 ;
      RECT 20.175 7.620 20.385 9.010 ;
      RECT 20.215 -0.980 20.425 0.660 ;
      RECT 20.470 6.300 21.405 6.600 ;
      RECT 20.510 1.260 20.935 1.560 ;
      RECT 20.685 6.805 20.895 8.680 ;
      RECT 20.725 0.000 20.935 1.055 ;
      RECT 21.195 6.880 21.405 9.010 ;
      RECT 21.625 0.000 21.835 0.560 ;
      RECT 21.625 2.080 22.050 2.380 ;
      RECT 21.995 6.230 25.775 6.530 ;
      RECT 21.995 6.730 22.205 9.010 ;
      RECT 22.135 -0.800 22.345 0.560 ;
      RECT 22.430 2.080 22.855 2.380 ;
      RECT 22.505 6.730 22.715 8.680 ;
      RECT 22.645 0.000 22.855 1.875 ;
      RECT 23.015 6.730 23.225 9.010 ;
      RECT 23.525 6.730 23.735 8.680 ;
      RECT 23.545 -0.800 23.755 1.710 ;
      RECT 23.545 1.910 25.795 2.210 ;
      RECT 24.035 6.730 24.245 9.010 ;
      RECT 24.055 0.000 24.265 1.710 ;
      RECT 24.545 6.730 24.755 8.680 ;
      RECT 24.565 -0.800 24.775 1.710 ;
      RECT 25.055 6.730 25.265 9.010 ;
      RECT 25.075 0.000 25.285 1.710 ;
      RECT 25.565 6.730 25.775 8.680 ;
      RECT 25.585 -0.800 25.795 1.710 ;
      RECT 26.385 -0.800 26.595 2.060 ;
      RECT 26.385 2.260 26.685 4.120 ;
      RECT 26.385 4.120 32.715 4.420 ;
      RECT 26.385 4.620 26.595 9.010 ;
      RECT 26.685 2.260 32.715 2.560 ;
      RECT 26.895 0.000 27.105 2.060 ;
      RECT 26.895 4.620 27.105 8.680 ;
      RECT 27.405 -0.800 27.615 2.060 ;
      RECT 27.405 4.620 27.615 9.010 ;
      RECT 27.915 0.000 28.125 2.060 ;
      RECT 27.915 4.620 28.125 8.680 ;
      RECT 28.425 -0.800 28.635 2.060 ;
      RECT 28.425 4.620 28.635 9.010 ;
      RECT 28.935 0.000 29.145 2.060 ;
      RECT 28.935 4.620 29.145 8.680 ;
      RECT 29.445 -0.800 29.655 2.060 ;
      RECT 29.445 4.620 29.655 9.010 ;
      RECT 29.955 0.000 30.165 2.060 ;
      RECT 29.955 4.620 30.165 8.680 ;
      RECT 30.465 -0.800 30.675 2.060 ;
      RECT 30.465 4.620 30.675 9.010 ;
      RECT 30.975 0.000 31.185 2.060 ;
      RECT 30.975 4.620 31.185 8.680 ;
      RECT 31.485 -0.800 31.695 2.060 ;
      RECT 31.485 4.620 31.695 9.010 ;
      RECT 31.995 0.000 32.205 2.060 ;
      RECT 31.995 4.620 32.205 8.680 ;
      RECT 32.505 -0.800 32.715 2.060 ;
      RECT 32.505 4.620 32.715 9.010 ;
      RECT 33.310 -0.980 33.610 10.090 ;
    LAYER Metal2 ;
      RECT 0.005 7.170 2.335 7.370 ;
      RECT 0.050 1.765 0.250 2.485 ;
      RECT 0.050 6.195 0.250 6.915 ;
      RECT 0.235 1.310 0.955 1.510 ;
      RECT 0.415 3.650 20.155 3.850 ;
      RECT 0.515 7.580 1.825 7.780 ;
      RECT 0.825 4.880 3.785 5.080 ;
      RECT 1.315 0.310 2.985 0.510 ;
      RECT 1.315 3.240 5.975 3.440 ;
      RECT 1.360 0.765 1.560 1.485 ;
      RECT 1.725 4.060 7.285 4.260 ;
      RECT 3.540 0.490 3.740 1.210 ;
      RECT 3.785 0.035 4.505 0.235 ;
      RECT 4.765 7.670 6.075 7.870 ;
      RECT 4.805 8.080 6.035 8.280 ;
      RECT 4.910 0.565 5.110 1.285 ;
      RECT 5.095 0.110 5.815 0.310 ;
      RECT 5.275 4.880 19.050 5.080 ;
      RECT 5.730 6.695 5.930 7.415 ;
      RECT 6.175 0.810 7.485 1.010 ;
      RECT 6.220 1.765 6.420 2.485 ;
      RECT 6.470 1.310 7.190 1.510 ;
      RECT 6.585 5.290 9.615 5.490 ;
      RECT 7.040 7.470 7.240 8.190 ;
      RECT 7.490 3.240 20.760 3.440 ;
      RECT 7.535 1.765 7.735 2.485 ;
      RECT 7.745 8.445 8.465 8.645 ;
      RECT 8.550 0.490 8.750 1.210 ;
      RECT 8.675 7.470 9.395 7.670 ;
      RECT 8.865 8.370 10.350 8.570 ;
      RECT 8.915 4.060 19.195 4.260 ;
      RECT 9.370 6.495 9.570 7.215 ;
      RECT 10.185 6.495 10.385 7.215 ;
      RECT 10.665 0.035 11.385 0.235 ;
      RECT 11.005 8.070 11.725 8.270 ;
      RECT 11.745 0.810 13.055 1.010 ;
      RECT 11.790 1.765 11.990 2.485 ;
      RECT 11.945 8.370 12.665 8.570 ;
      RECT 12.040 1.310 12.760 1.510 ;
      RECT 12.155 5.290 13.165 5.490 ;
      RECT 12.200 7.095 12.400 7.815 ;
      RECT 12.875 8.370 13.595 8.570 ;
      RECT 13.105 1.765 13.305 2.485 ;
      RECT 13.515 7.395 13.715 8.115 ;
      RECT 14.075 0.610 17.425 0.810 ;
      RECT 14.120 2.265 14.320 2.985 ;
      RECT 14.530 7.095 14.730 7.815 ;
      RECT 14.615 8.070 15.335 8.270 ;
      RECT 15.435 2.265 15.635 2.985 ;
      RECT 15.605 0.200 17.935 0.400 ;
      RECT 15.845 6.695 16.045 7.415 ;
      RECT 15.925 7.670 16.645 7.870 ;
      RECT 16.210 4.470 21.875 4.670 ;
      RECT 17.050 7.395 17.250 8.115 ;
      RECT 17.235 8.370 17.955 8.570 ;
      RECT 17.975 0.810 18.695 1.010 ;
      RECT 17.985 2.265 18.185 2.985 ;
      RECT 18.165 8.370 18.885 8.570 ;
      RECT 18.805 7.395 19.005 8.115 ;
      RECT 18.905 0.410 19.625 0.610 ;
      RECT 19.360 1.265 19.560 1.985 ;
      RECT 19.475 7.670 21.405 7.870 ;
      RECT 19.620 8.930 32.760 10.090 ;
      RECT 19.670 5.875 19.870 6.595 ;
      RECT 19.910 1.265 20.110 1.985 ;
      RECT 20.430 4.060 22.680 4.260 ;
      RECT 20.430 6.850 21.150 7.050 ;
      RECT 20.455 0.810 21.175 1.010 ;
      RECT 20.475 5.875 20.675 6.595 ;
      RECT 20.515 1.265 20.715 1.985 ;
      RECT 20.840 5.290 23.795 5.490 ;
      RECT 21.385 0.310 22.855 0.510 ;
      RECT 21.580 -1.280 32.760 -0.250 ;
      RECT 21.630 2.085 21.830 2.805 ;
      RECT 22.375 1.630 23.095 1.830 ;
      RECT 22.435 2.085 22.635 2.805 ;
      RECT 22.465 6.780 25.815 6.980 ;
      RECT 22.845 5.805 23.045 6.525 ;
      RECT 23.550 1.915 23.750 2.635 ;
      RECT 24.015 1.460 25.325 1.660 ;
      RECT 24.015 3.240 26.435 3.440 ;
      RECT 26.390 -0.250 26.590 2.000 ;
      RECT 26.390 4.680 26.590 8.930 ;
      RECT 26.435 2.265 26.635 4.415 ;
      RECT 26.635 3.240 26.680 3.440 ;
      RECT 26.810 4.645 27.190 5.025 ;
      RECT 26.810 5.875 27.190 6.255 ;
      RECT 26.810 7.105 27.190 7.485 ;
      RECT 26.810 8.335 27.190 8.715 ;
      RECT 26.900 0.000 27.100 2.000 ;
      RECT 27.410 -0.250 27.610 2.000 ;
      RECT 27.410 4.680 27.610 8.930 ;
      RECT 27.830 4.645 28.210 5.025 ;
      RECT 27.830 5.875 28.210 6.255 ;
      RECT 27.830 7.105 28.210 7.485 ;
      RECT 27.830 8.335 28.210 8.715 ;
      RECT 27.920 0.000 28.120 2.000 ;
      RECT 28.430 -0.250 28.630 2.000 ;
      RECT 28.430 4.680 28.630 8.930 ;
      RECT 28.850 4.645 29.230 5.025 ;
      RECT 28.850 5.875 29.230 6.255 ;
      RECT 28.850 7.105 29.230 7.485 ;
      RECT 28.850 8.335 29.230 8.715 ;
      RECT 28.940 0.000 29.140 2.000 ;
      RECT 29.450 -0.250 29.650 2.000 ;
      RECT 29.450 4.680 29.650 8.930 ;
      RECT 29.870 4.645 30.250 5.025 ;
      RECT 29.870 5.875 30.250 6.255 ;
      RECT 29.870 7.105 30.250 7.485 ;
      RECT 29.870 8.335 30.250 8.715 ;
      RECT 29.960 0.000 30.160 2.000 ;
      RECT 30.470 -0.250 30.670 2.000 ;
      RECT 30.470 4.680 30.670 8.930 ;
      RECT 30.890 4.645 31.270 5.025 ;
      RECT 30.890 5.875 31.270 6.255 ;
      RECT 30.890 7.105 31.270 7.485 ;
      RECT 30.890 8.335 31.270 8.715 ;
      RECT 30.980 0.000 31.180 2.000 ;
      RECT 31.490 -0.250 31.690 2.000 ;
      RECT 31.490 4.680 31.690 8.930 ;
      RECT 31.910 4.645 32.290 5.025 ;
      RECT 31.910 5.875 32.290 6.255 ;
      RECT 31.910 7.105 32.290 7.485 ;
      RECT 31.910 8.335 32.290 8.715 ;
      RECT 32.000 0.000 32.200 2.000 ;
      RECT 32.510 -0.250 32.710 2.000 ;
      RECT 32.510 4.680 32.710 8.930 ;
    LAYER Metal3 ;
      RECT 0.050 1.765 0.250 6.915 ;
      RECT 0.460 1.265 0.660 7.415 ;
      RECT 0.870 4.835 1.070 7.825 ;
      RECT 1.360 0.765 1.560 3.485 ;
      RECT 1.770 0.265 1.970 4.305 ;
      RECT 3.540 0.490 3.740 5.125 ;
      RECT 3.950 -0.010 4.150 4.305 ;
      RECT 4.910 0.565 5.110 7.915 ;
      RECT 5.320 0.065 5.520 5.125 ;
      RECT 5.730 3.195 5.930 8.325 ;
      RECT 6.220 1.765 6.420 4.715 ;
      RECT 6.630 1.265 6.830 5.535 ;
      RECT 7.040 4.015 7.240 8.190 ;
      RECT 7.535 1.765 7.735 3.485 ;
      RECT 7.945 4.835 8.145 8.690 ;
      RECT 8.550 0.490 8.750 3.485 ;
      RECT 8.960 4.015 9.160 7.715 ;
      RECT 9.370 5.245 9.570 8.615 ;
      RECT 10.185 3.195 10.385 7.215 ;
      RECT 10.710 -0.010 10.910 4.305 ;
      RECT 11.120 3.195 11.320 8.315 ;
      RECT 11.790 1.765 11.990 3.895 ;
      RECT 12.200 1.265 12.400 8.615 ;
      RECT 12.920 5.245 13.120 8.615 ;
      RECT 13.105 1.765 13.305 4.305 ;
      RECT 13.515 4.015 13.715 8.115 ;
      RECT 14.120 2.265 14.320 5.125 ;
      RECT 14.530 4.015 14.730 7.815 ;
      RECT 14.940 3.195 15.140 8.315 ;
      RECT 15.435 2.265 15.635 4.715 ;
      RECT 15.845 3.195 16.045 7.415 ;
      RECT 16.255 4.425 16.455 7.915 ;
      RECT 17.050 3.195 17.250 8.115 ;
      RECT 17.460 4.015 17.660 8.615 ;
      RECT 17.985 2.265 18.185 4.305 ;
      RECT 18.395 0.765 18.595 8.615 ;
      RECT 18.805 4.835 19.005 8.115 ;
      RECT 18.950 0.365 19.150 4.305 ;
      RECT 19.360 1.265 19.560 3.485 ;
      RECT 19.670 4.425 19.870 6.595 ;
      RECT 19.910 1.265 20.110 3.895 ;
      RECT 20.475 4.015 20.675 7.915 ;
      RECT 20.515 1.265 20.715 3.485 ;
      RECT 20.885 5.245 21.085 7.095 ;
      RECT 20.925 0.765 21.125 4.715 ;
      RECT 21.630 2.085 21.830 4.715 ;
      RECT 22.435 0.265 22.635 4.305 ;
      RECT 22.845 1.585 23.045 6.525 ;
      RECT 23.550 1.915 23.750 5.535 ;
      RECT 24.060 1.415 24.260 7.025 ;
      RECT 24.470 1.415 24.670 7.025 ;
      RECT 24.880 1.415 25.080 7.025 ;
      RECT 26.810 4.645 27.190 5.025 ;
      RECT 26.810 5.875 27.190 6.255 ;
      RECT 26.810 7.105 27.190 7.485 ;
      RECT 26.810 8.335 27.190 8.715 ;
      RECT 26.900 0.000 27.100 2.000 ;
      RECT 27.830 4.645 28.210 5.025 ;
      RECT 27.830 5.875 28.210 6.255 ;
      RECT 27.830 7.105 28.210 7.485 ;
      RECT 27.830 8.335 28.210 8.715 ;
      RECT 27.920 0.000 28.120 2.000 ;
      RECT 28.850 4.645 29.230 5.025 ;
      RECT 28.850 5.875 29.230 6.255 ;
      RECT 28.850 7.105 29.230 7.485 ;
      RECT 28.850 8.335 29.230 8.715 ;
      RECT 28.940 0.000 29.140 2.000 ;
      RECT 29.870 4.645 30.250 5.025 ;
      RECT 29.870 5.875 30.250 6.255 ;
      RECT 29.870 7.105 30.250 7.485 ;
      RECT 29.870 8.335 30.250 8.715 ;
      RECT 29.960 0.000 30.160 2.000 ;
      RECT 30.890 4.645 31.270 5.025 ;
      RECT 30.890 5.875 31.270 6.255 ;
      RECT 30.890 7.105 31.270 7.485 ;
      RECT 30.890 8.335 31.270 8.715 ;
      RECT 30.980 0.000 31.180 2.000 ;
      RECT 31.910 4.645 32.290 5.025 ;
      RECT 31.910 5.875 32.290 6.255 ;
      RECT 31.910 7.105 32.290 7.485 ;
      RECT 31.910 8.335 32.290 8.715 ;
      RECT 32.000 0.000 32.200 2.000 ;
    LAYER Metal4 ;
      RECT 26.340 -1.280 32.760 -0.250 ;
      RECT 26.340 8.930 32.760 10.090 ;
    LAYER Metal5 ;
      RECT 26.340 -1.280 32.760 -0.250 ;
      RECT 26.340 8.930 32.760 10.090 ;
      RECT 26.900 2.000 32.200 4.680 ;
  END
END wake_drv

END LIBRARY
