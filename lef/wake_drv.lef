# Generated file, do not edit. Made by
#   python -m witrail lef build/gds/wake_drv.gds --cell wake_drv --symbol xschem/wake_drv.sym --power VDDL,VDDH --ground VSS -o FILE
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO wake_drv
  CLASS BLOCK ;
  ORIGIN 0.910 0.660 ;
  FOREIGN wake_drv 0.000 0.000 ;
  SIZE 64.970 BY 22.660 ;
  SYMMETRY X Y ;
  PIN IN
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT -0.390 11.650 60.440 12.030 ;
    END
  END IN
  PIN OUT
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal4 ;
        RECT 39.010 12.850 43.590 13.230 ;
    END
  END OUT
  PIN VDDL
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 59.510 15.790 63.250 16.090 ;
        RECT 59.510 16.090 59.810 20.390 ;
        RECT 59.510 20.390 63.250 20.690 ;
        RECT 60.790 17.530 60.950 19.210 ;
        RECT 60.790 19.210 61.810 20.390 ;
        RECT 61.810 17.530 61.970 20.390 ;
        RECT 62.950 16.090 63.250 20.390 ;
    END
  END VDDL
  PIN VDDH
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.240 15.790 57.030 16.090 ;
        RECT 0.240 16.090 0.540 20.890 ;
        RECT 0.240 20.890 56.730 21.190 ;
        RECT 1.520 17.530 1.680 20.890 ;
        RECT 1.680 18.010 2.190 20.890 ;
        RECT 4.150 17.530 4.310 20.890 ;
        RECT 4.310 18.310 4.820 20.890 ;
        RECT 6.780 17.530 6.940 20.890 ;
        RECT 6.940 18.010 7.450 20.890 ;
        RECT 9.410 17.530 9.570 20.890 ;
        RECT 9.570 18.010 10.080 20.890 ;
        RECT 12.040 17.530 12.200 20.890 ;
        RECT 12.200 18.310 12.710 20.890 ;
        RECT 14.670 17.530 14.830 20.890 ;
        RECT 14.830 18.010 15.340 20.890 ;
        RECT 17.300 17.530 17.460 20.890 ;
        RECT 17.460 18.010 17.970 20.890 ;
        RECT 19.930 17.530 20.090 20.890 ;
        RECT 20.090 18.310 20.600 20.890 ;
        RECT 22.560 17.530 22.720 18.710 ;
        RECT 22.560 18.710 23.580 20.890 ;
        RECT 23.580 17.530 23.740 20.890 ;
        RECT 25.700 17.475 25.860 20.890 ;
        RECT 25.860 17.935 27.300 20.890 ;
        RECT 29.260 17.530 29.420 20.890 ;
        RECT 29.420 18.010 29.930 20.890 ;
        RECT 31.890 17.530 32.050 20.890 ;
        RECT 32.050 18.710 32.560 20.890 ;
        RECT 34.520 17.530 34.680 19.530 ;
        RECT 34.520 19.530 35.540 20.890 ;
        RECT 35.540 17.530 35.700 20.890 ;
        RECT 37.660 17.530 37.820 19.600 ;
        RECT 37.660 19.600 41.390 20.890 ;
        RECT 38.680 17.530 38.840 19.600 ;
        RECT 39.700 17.530 39.860 19.600 ;
        RECT 40.720 17.530 40.880 19.600 ;
        RECT 43.350 17.530 43.510 19.710 ;
        RECT 43.350 19.710 55.590 20.890 ;
        RECT 44.370 17.530 44.530 19.710 ;
        RECT 45.390 17.530 45.550 19.710 ;
        RECT 46.410 17.530 46.570 19.710 ;
        RECT 47.430 17.530 47.590 19.710 ;
        RECT 48.450 17.530 48.610 19.710 ;
        RECT 49.470 17.530 49.630 19.710 ;
        RECT 50.490 17.530 50.650 19.710 ;
        RECT 51.510 17.530 51.670 19.710 ;
        RECT 52.530 17.530 52.690 19.710 ;
        RECT 53.550 17.530 53.710 19.710 ;
        RECT 54.570 17.530 54.730 19.710 ;
        RECT 55.590 17.530 55.750 20.890 ;
        RECT 56.730 16.090 57.030 21.190 ;
    END
  END VDDH
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT -0.880 -0.630 64.030 -0.330 ;
        RECT -0.880 -0.330 -0.580 21.670 ;
        RECT -0.880 21.670 63.730 21.970 ;
        RECT 0.070 -0.330 0.230 1.980 ;
        RECT 0.230 -0.330 0.740 0.300 ;
        RECT 4.170 -0.330 5.190 0.300 ;
        RECT 4.170 0.300 4.330 1.480 ;
        RECT 5.190 -0.330 5.350 1.480 ;
        RECT 8.740 -0.330 9.760 0.300 ;
        RECT 8.740 0.300 8.900 1.480 ;
        RECT 9.760 -0.330 9.920 1.480 ;
        RECT 13.310 -0.330 14.570 0.300 ;
        RECT 13.310 0.300 13.470 1.480 ;
        RECT 14.570 -0.330 14.730 1.480 ;
        RECT 16.070 -0.330 16.230 0.760 ;
        RECT 16.230 -0.330 18.670 0.300 ;
        RECT 22.100 -0.330 22.260 0.780 ;
        RECT 22.260 -0.330 22.770 0.300 ;
        RECT 24.150 -0.330 24.310 0.760 ;
        RECT 24.310 -0.330 24.880 0.300 ;
        RECT 29.180 -0.330 29.340 0.780 ;
        RECT 29.340 -0.330 29.850 0.300 ;
        RECT 31.230 -0.330 31.390 0.980 ;
        RECT 31.390 -0.330 31.900 0.300 ;
        RECT 33.280 -0.330 33.440 2.300 ;
        RECT 33.440 -0.330 33.950 0.300 ;
        RECT 35.330 -0.330 37.370 0.300 ;
        RECT 35.330 0.300 35.490 2.130 ;
        RECT 36.350 0.300 36.510 2.130 ;
        RECT 37.370 -0.330 37.530 2.130 ;
        RECT 38.870 -0.330 44.990 0.300 ;
        RECT 38.870 0.300 39.030 2.480 ;
        RECT 39.890 0.300 40.050 2.480 ;
        RECT 40.910 0.300 41.070 2.480 ;
        RECT 41.930 0.300 42.090 2.480 ;
        RECT 42.950 0.300 43.110 2.480 ;
        RECT 43.970 0.300 44.130 2.480 ;
        RECT 44.990 -0.330 45.150 2.480 ;
        RECT 63.730 -0.330 64.030 21.970 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT -0.400 2.240 0.555 2.540 ;
      RECT -0.350 2.540 -0.050 2.790 ;
      RECT 0.510 1.080 0.810 1.380 ;
      RECT 0.580 0.480 0.740 1.080 ;
      RECT 0.580 1.380 0.740 1.980 ;
      RECT 0.750 16.970 2.005 17.270 ;
      RECT 0.800 16.720 1.100 16.970 ;
      RECT 1.650 1.740 2.605 2.040 ;
      RECT 1.700 2.040 2.000 2.290 ;
      RECT 1.960 17.530 2.260 17.830 ;
      RECT 2.120 0.000 2.280 1.480 ;
      RECT 2.280 0.000 3.250 0.300 ;
      RECT 2.560 0.830 2.860 1.130 ;
      RECT 2.630 0.480 2.790 0.830 ;
      RECT 2.630 1.130 2.790 1.480 ;
      RECT 2.900 -0.150 3.200 0.000 ;
      RECT 3.400 16.970 4.635 17.270 ;
      RECT 3.450 16.720 3.750 16.970 ;
      RECT 3.700 1.740 5.080 2.040 ;
      RECT 3.750 2.040 4.050 2.290 ;
      RECT 4.590 17.680 4.890 17.980 ;
      RECT 4.610 0.830 4.910 1.130 ;
      RECT 4.660 17.530 4.820 17.680 ;
      RECT 4.660 17.980 4.820 18.130 ;
      RECT 4.680 0.480 4.840 0.830 ;
      RECT 4.680 1.130 4.840 1.480 ;
      RECT 6.000 16.970 7.265 17.270 ;
      RECT 6.050 16.720 6.350 16.970 ;
      RECT 6.250 1.740 7.175 2.040 ;
      RECT 6.300 2.040 6.600 2.290 ;
      RECT 6.690 0.000 6.850 1.480 ;
      RECT 6.850 0.000 7.850 0.300 ;
      RECT 7.130 0.830 7.430 1.130 ;
      RECT 7.200 0.480 7.360 0.830 ;
      RECT 7.200 1.130 7.360 1.480 ;
      RECT 7.220 17.530 7.520 17.830 ;
      RECT 7.500 -0.150 7.800 0.000 ;
      RECT 8.300 1.740 9.650 2.040 ;
      RECT 8.350 2.040 8.650 2.290 ;
      RECT 8.650 16.970 9.895 17.270 ;
      RECT 8.700 16.720 9.000 16.970 ;
      RECT 9.180 0.830 9.480 1.130 ;
      RECT 9.250 0.480 9.410 0.830 ;
      RECT 9.250 1.130 9.410 1.480 ;
      RECT 9.850 17.530 10.150 17.830 ;
      RECT 10.800 2.240 11.745 2.540 ;
      RECT 10.850 2.540 11.150 2.790 ;
      RECT 11.260 0.000 11.420 1.980 ;
      RECT 11.300 16.970 12.525 17.270 ;
      RECT 11.350 16.720 11.650 16.970 ;
      RECT 11.420 0.000 12.400 0.300 ;
      RECT 11.700 1.080 12.000 1.380 ;
      RECT 11.770 0.480 11.930 1.080 ;
      RECT 11.770 1.380 11.930 1.980 ;
      RECT 12.050 -0.150 12.350 0.000 ;
      RECT 12.480 17.680 12.780 17.980 ;
      RECT 12.550 17.530 12.710 17.680 ;
      RECT 12.550 17.980 12.710 18.130 ;
      RECT 12.850 1.740 14.340 2.040 ;
      RECT 12.900 2.040 13.200 2.290 ;
      RECT 13.870 0.830 14.170 1.130 ;
      RECT 13.900 16.970 15.155 17.270 ;
      RECT 13.940 0.480 14.100 0.830 ;
      RECT 13.940 1.130 14.100 1.480 ;
      RECT 13.950 16.720 14.250 16.970 ;
      RECT 15.110 17.530 15.410 17.830 ;
      RECT 15.600 0.965 18.370 1.265 ;
      RECT 15.650 1.265 15.950 1.515 ;
      RECT 16.550 16.970 17.785 17.270 ;
      RECT 16.600 16.720 16.900 16.970 ;
      RECT 17.740 17.530 18.040 17.830 ;
      RECT 18.440 0.480 18.740 0.780 ;
      RECT 19.150 16.970 20.415 17.270 ;
      RECT 19.200 16.720 19.500 16.970 ;
      RECT 19.600 1.240 20.535 1.540 ;
      RECT 19.650 1.540 19.950 1.790 ;
      RECT 20.050 0.000 20.210 0.980 ;
      RECT 20.210 0.000 21.200 0.300 ;
      RECT 20.370 17.680 20.670 17.980 ;
      RECT 20.440 17.530 20.600 17.680 ;
      RECT 20.440 17.980 20.600 18.130 ;
      RECT 20.490 0.580 20.560 0.880 ;
      RECT 20.560 0.480 20.720 0.980 ;
      RECT 20.720 0.580 20.790 0.880 ;
      RECT 20.850 -0.150 21.150 0.000 ;
      RECT 21.650 1.040 22.585 1.340 ;
      RECT 21.700 1.340 22.000 1.590 ;
      RECT 21.800 16.970 23.470 17.270 ;
      RECT 21.850 16.720 22.150 16.970 ;
      RECT 22.540 0.480 22.840 0.780 ;
      RECT 23.000 17.880 23.300 18.180 ;
      RECT 23.070 17.530 23.230 17.880 ;
      RECT 23.070 18.180 23.230 18.530 ;
      RECT 23.700 0.965 24.665 1.265 ;
      RECT 23.750 1.265 24.050 1.515 ;
      RECT 24.650 0.480 24.950 0.780 ;
      RECT 24.950 16.970 26.990 17.270 ;
      RECT 25.000 16.720 25.300 16.970 ;
      RECT 25.800 1.240 27.520 1.540 ;
      RECT 25.850 1.540 26.150 1.790 ;
      RECT 26.260 0.000 27.800 0.300 ;
      RECT 26.260 0.300 26.420 0.980 ;
      RECT 26.450 -0.150 26.750 0.000 ;
      RECT 27.070 17.455 27.370 17.755 ;
      RECT 27.570 0.580 27.640 0.880 ;
      RECT 27.640 0.480 27.800 0.980 ;
      RECT 27.800 0.580 27.870 0.880 ;
      RECT 28.500 16.970 29.745 17.270 ;
      RECT 28.550 16.720 28.850 16.970 ;
      RECT 28.750 1.040 29.665 1.340 ;
      RECT 28.800 1.340 29.100 1.590 ;
      RECT 29.620 0.480 29.920 0.780 ;
      RECT 29.700 17.530 30.000 17.830 ;
      RECT 30.800 1.240 31.715 1.540 ;
      RECT 30.850 1.540 31.150 1.790 ;
      RECT 31.150 16.970 32.375 17.270 ;
      RECT 31.200 16.720 31.500 16.970 ;
      RECT 31.670 0.580 31.740 0.880 ;
      RECT 31.740 0.480 31.900 0.980 ;
      RECT 31.900 0.580 31.970 0.880 ;
      RECT 32.330 17.880 32.630 18.180 ;
      RECT 32.400 17.530 32.560 17.880 ;
      RECT 32.400 18.180 32.560 18.530 ;
      RECT 32.850 2.560 33.765 2.860 ;
      RECT 32.900 2.860 33.200 3.110 ;
      RECT 33.720 1.240 34.020 1.540 ;
      RECT 33.750 16.970 35.430 17.270 ;
      RECT 33.790 0.480 33.950 1.240 ;
      RECT 33.790 1.540 33.950 2.300 ;
      RECT 33.800 16.720 34.100 16.970 ;
      RECT 34.900 2.390 37.260 2.690 ;
      RECT 34.950 2.690 35.250 2.940 ;
      RECT 34.960 18.290 35.260 18.590 ;
      RECT 35.030 17.530 35.190 18.290 ;
      RECT 35.030 18.590 35.190 19.350 ;
      RECT 35.770 1.155 36.070 1.455 ;
      RECT 35.840 0.480 36.000 1.155 ;
      RECT 35.840 1.455 36.000 2.130 ;
      RECT 36.790 1.155 37.090 1.455 ;
      RECT 36.860 0.480 37.020 1.155 ;
      RECT 36.860 1.455 37.020 2.130 ;
      RECT 36.900 16.970 41.035 17.270 ;
      RECT 36.950 16.720 37.250 16.970 ;
      RECT 38.100 18.325 38.400 18.625 ;
      RECT 38.170 17.530 38.330 18.325 ;
      RECT 38.170 18.625 38.330 19.420 ;
      RECT 38.400 2.740 44.880 3.040 ;
      RECT 38.450 3.040 38.750 3.290 ;
      RECT 39.120 18.325 39.420 18.625 ;
      RECT 39.190 17.530 39.350 18.325 ;
      RECT 39.190 18.625 39.350 19.420 ;
      RECT 39.310 1.330 39.610 1.630 ;
      RECT 39.380 0.480 39.540 1.330 ;
      RECT 39.380 1.630 39.540 2.480 ;
      RECT 40.140 18.325 40.440 18.625 ;
      RECT 40.210 17.530 40.370 18.325 ;
      RECT 40.210 18.625 40.370 19.420 ;
      RECT 40.330 1.330 40.630 1.630 ;
      RECT 40.400 0.480 40.560 1.330 ;
      RECT 40.400 1.630 40.560 2.480 ;
      RECT 41.160 18.325 41.460 18.625 ;
      RECT 41.230 17.530 41.390 18.325 ;
      RECT 41.230 18.625 41.390 19.420 ;
      RECT 41.350 1.330 41.650 1.630 ;
      RECT 41.420 0.480 41.580 1.330 ;
      RECT 41.420 1.630 41.580 2.480 ;
      RECT 42.370 1.330 42.670 1.630 ;
      RECT 42.440 0.480 42.600 1.330 ;
      RECT 42.440 1.630 42.600 2.480 ;
      RECT 42.600 16.970 55.480 17.270 ;
      RECT 42.650 16.720 42.950 16.970 ;
      RECT 43.390 1.330 43.690 1.630 ;
      RECT 43.460 0.480 43.620 1.330 ;
      RECT 43.460 1.630 43.620 2.480 ;
      RECT 43.790 18.380 44.090 18.680 ;
      RECT 43.860 17.530 44.020 18.380 ;
      RECT 43.860 18.680 44.020 19.530 ;
      RECT 44.410 1.330 44.710 1.630 ;
      RECT 44.480 0.480 44.640 1.330 ;
      RECT 44.480 1.630 44.640 2.480 ;
      RECT 44.810 18.380 45.110 18.680 ;
      RECT 44.880 17.530 45.040 18.380 ;
      RECT 44.880 18.680 45.040 19.530 ;
      RECT 45.830 18.380 46.130 18.680 ;
      RECT 45.900 17.530 46.060 18.380 ;
      RECT 45.900 18.680 46.060 19.530 ;
      RECT 46.850 18.380 47.150 18.680 ;
      RECT 46.920 17.530 47.080 18.380 ;
      RECT 46.920 18.680 47.080 19.530 ;
      RECT 47.870 18.380 48.170 18.680 ;
      RECT 47.940 17.530 48.100 18.380 ;
      RECT 47.940 18.680 48.100 19.530 ;
      RECT 48.890 18.380 49.190 18.680 ;
      RECT 48.960 17.530 49.120 18.380 ;
      RECT 48.960 18.680 49.120 19.530 ;
      RECT 49.910 18.380 50.210 18.680 ;
      RECT 49.980 17.530 50.140 18.380 ;
      RECT 49.980 18.680 50.140 19.530 ;
      RECT 50.930 18.380 51.230 18.680 ;
      RECT 51.000 17.530 51.160 18.380 ;
      RECT 51.000 18.680 51.160 19.530 ;
      RECT 51.950 18.380 52.250 18.680 ;
      RECT 52.020 17.530 52.180 18.380 ;
      RECT 52.020 18.680 52.180 19.530 ;
      RECT 52.970 18.380 53.270 18.680 ;
      RECT 53.040 17.530 53.200 18.380 ;
      RECT 53.040 18.680 53.200 19.530 ;
      RECT 53.990 18.380 54.290 18.680 ;
      RECT 54.060 17.530 54.220 18.380 ;
      RECT 54.060 18.680 54.220 19.530 ;
      RECT 55.010 18.380 55.310 18.680 ;
      RECT 55.080 17.530 55.240 18.380 ;
      RECT 55.080 18.680 55.240 19.530 ;
      RECT 60.050 16.970 61.700 17.270 ;
      RECT 60.100 16.720 60.400 16.970 ;
      RECT 61.230 18.130 61.530 18.430 ;
      RECT 61.300 17.530 61.460 18.130 ;
      RECT 61.300 18.430 61.460 19.030 ;
    LAYER Metal2 ;
      RECT -0.390 2.450 -0.010 2.830 ;
      RECT 0.200 1.040 0.850 1.420 ;
      RECT 0.750 17.490 2.300 17.870 ;
      RECT 0.760 16.680 1.140 17.060 ;
      RECT 1.360 15.750 1.740 16.130 ;
      RECT 1.660 1.950 2.040 2.330 ;
      RECT 2.250 0.790 2.900 1.170 ;
      RECT 2.860 -0.190 3.240 0.190 ;
      RECT 3.410 16.680 3.790 17.060 ;
      RECT 3.710 1.950 4.090 2.330 ;
      RECT 4.000 17.640 4.930 18.020 ;
      RECT 4.300 0.790 4.950 1.170 ;
      RECT 6.010 16.680 6.390 17.060 ;
      RECT 6.260 1.950 6.640 2.330 ;
      RECT 6.600 17.490 7.560 17.870 ;
      RECT 6.850 0.790 7.470 1.170 ;
      RECT 7.460 -0.190 7.840 0.190 ;
      RECT 8.310 1.950 8.690 2.330 ;
      RECT 8.650 17.490 10.190 17.870 ;
      RECT 8.660 16.680 9.040 17.060 ;
      RECT 8.900 0.790 9.520 1.170 ;
      RECT 10.810 2.450 11.190 2.830 ;
      RECT 11.310 16.680 11.690 17.060 ;
      RECT 11.400 1.040 12.040 1.420 ;
      RECT 11.900 17.640 12.820 18.020 ;
      RECT 12.010 -0.190 12.390 0.190 ;
      RECT 12.860 1.950 13.240 2.330 ;
      RECT 13.450 0.790 14.210 1.170 ;
      RECT 13.910 16.680 14.290 17.060 ;
      RECT 14.500 17.490 15.450 17.870 ;
      RECT 15.610 1.175 15.990 1.555 ;
      RECT 16.200 0.440 18.780 0.820 ;
      RECT 16.560 16.680 16.940 17.060 ;
      RECT 17.150 17.490 18.080 17.870 ;
      RECT 19.160 16.680 19.540 17.060 ;
      RECT 19.610 1.450 19.990 1.830 ;
      RECT 19.750 17.640 20.710 18.020 ;
      RECT 20.200 0.540 20.830 0.920 ;
      RECT 20.810 -0.190 21.190 0.190 ;
      RECT 21.660 1.250 22.040 1.630 ;
      RECT 21.810 16.680 22.190 17.060 ;
      RECT 22.250 0.440 22.880 0.820 ;
      RECT 22.400 17.840 23.340 18.220 ;
      RECT 23.710 1.175 24.090 1.555 ;
      RECT 24.300 0.440 24.990 0.820 ;
      RECT 24.960 16.680 25.340 17.060 ;
      RECT 25.550 17.415 27.410 17.795 ;
      RECT 25.810 1.450 26.190 1.830 ;
      RECT 26.400 0.540 27.910 0.920 ;
      RECT 26.410 -0.190 26.790 0.190 ;
      RECT 28.510 16.680 28.890 17.060 ;
      RECT 28.760 1.250 29.140 1.630 ;
      RECT 29.100 17.490 30.040 17.870 ;
      RECT 29.350 0.440 29.960 0.820 ;
      RECT 30.810 1.450 31.190 1.830 ;
      RECT 31.160 16.680 31.540 17.060 ;
      RECT 31.400 0.540 32.010 0.920 ;
      RECT 31.750 17.840 32.670 18.220 ;
      RECT 32.860 2.770 33.240 3.150 ;
      RECT 33.450 1.200 34.060 1.580 ;
      RECT 33.760 16.680 34.140 17.060 ;
      RECT 34.350 18.250 35.300 18.630 ;
      RECT 34.910 2.600 35.290 2.980 ;
      RECT 35.500 1.115 37.130 1.495 ;
      RECT 36.910 16.680 37.290 17.060 ;
      RECT 37.500 18.285 41.500 18.665 ;
      RECT 38.410 2.950 38.790 3.330 ;
      RECT 39.000 1.290 44.750 1.670 ;
      RECT 42.610 16.680 42.990 17.060 ;
      RECT 43.200 18.340 55.350 18.720 ;
      RECT 60.060 16.680 60.440 17.060 ;
      RECT 60.650 18.090 61.570 18.470 ;
      RECT 61.260 15.750 61.640 16.130 ;
    LAYER Metal3 ;
      RECT -0.390 2.450 -0.010 2.830 ;
      RECT -0.390 11.650 -0.010 12.030 ;
      RECT -0.300 2.830 -0.100 11.650 ;
      RECT 0.210 1.040 0.590 1.420 ;
      RECT 0.210 5.050 0.590 5.430 ;
      RECT 0.300 1.420 0.500 5.050 ;
      RECT 0.760 16.680 1.140 17.060 ;
      RECT 0.760 17.490 1.140 17.870 ;
      RECT 1.360 15.750 1.740 16.130 ;
      RECT 1.660 1.950 2.040 2.330 ;
      RECT 1.660 6.850 2.040 7.230 ;
      RECT 1.750 2.330 1.950 6.850 ;
      RECT 2.260 0.790 2.640 1.170 ;
      RECT 2.260 4.450 2.640 4.830 ;
      RECT 2.350 1.170 2.550 4.450 ;
      RECT 2.860 -0.190 3.240 0.190 ;
      RECT 2.860 8.050 3.240 8.430 ;
      RECT 2.950 0.190 3.150 8.050 ;
      RECT 3.410 16.680 3.790 17.060 ;
      RECT 3.710 1.950 4.090 2.330 ;
      RECT 3.710 11.650 4.090 12.030 ;
      RECT 3.800 2.330 4.000 11.650 ;
      RECT 4.010 17.640 4.390 18.020 ;
      RECT 4.310 0.790 4.690 1.170 ;
      RECT 4.310 8.050 4.690 8.430 ;
      RECT 4.400 1.170 4.600 8.050 ;
      RECT 6.010 16.680 6.390 17.060 ;
      RECT 6.260 1.950 6.640 2.330 ;
      RECT 6.260 12.250 6.640 12.630 ;
      RECT 6.350 2.330 6.550 12.250 ;
      RECT 6.610 17.490 6.990 17.870 ;
      RECT 6.860 0.790 7.240 1.170 ;
      RECT 6.860 3.850 7.240 4.230 ;
      RECT 6.950 1.170 7.150 3.850 ;
      RECT 7.460 -0.190 7.840 0.190 ;
      RECT 7.460 7.450 7.840 7.830 ;
      RECT 7.550 0.190 7.750 7.450 ;
      RECT 8.310 1.950 8.690 2.330 ;
      RECT 8.310 5.050 8.690 5.430 ;
      RECT 8.400 2.330 8.600 5.050 ;
      RECT 8.660 16.680 9.040 17.060 ;
      RECT 8.660 17.490 9.040 17.870 ;
      RECT 8.910 0.790 9.290 1.170 ;
      RECT 8.910 7.450 9.290 7.830 ;
      RECT 9.000 1.170 9.200 7.450 ;
      RECT 10.810 2.450 11.190 2.830 ;
      RECT 10.810 6.850 11.190 7.230 ;
      RECT 10.900 2.830 11.100 6.850 ;
      RECT 11.310 16.680 11.690 17.060 ;
      RECT 11.410 1.040 11.790 1.420 ;
      RECT 11.410 12.250 11.790 12.630 ;
      RECT 11.500 1.420 11.700 12.250 ;
      RECT 11.910 17.640 12.290 18.020 ;
      RECT 12.010 -0.190 12.390 0.190 ;
      RECT 12.010 9.250 12.390 9.630 ;
      RECT 12.100 0.190 12.300 9.250 ;
      RECT 12.860 1.950 13.240 2.330 ;
      RECT 12.860 5.050 13.240 5.430 ;
      RECT 12.950 2.330 13.150 5.050 ;
      RECT 13.460 0.790 13.840 1.170 ;
      RECT 13.460 9.250 13.840 9.630 ;
      RECT 13.550 1.170 13.750 9.250 ;
      RECT 13.910 16.680 14.290 17.060 ;
      RECT 14.510 17.490 14.890 17.870 ;
      RECT 15.610 1.175 15.990 1.555 ;
      RECT 15.610 6.850 15.990 7.230 ;
      RECT 15.700 1.555 15.900 6.850 ;
      RECT 16.210 0.440 16.590 0.820 ;
      RECT 16.210 12.250 16.590 12.630 ;
      RECT 16.300 0.820 16.500 12.250 ;
      RECT 16.560 16.680 16.940 17.060 ;
      RECT 17.160 17.490 17.540 17.870 ;
      RECT 19.160 16.680 19.540 17.060 ;
      RECT 19.610 1.450 19.990 1.830 ;
      RECT 19.610 12.250 19.990 12.630 ;
      RECT 19.700 1.830 19.900 12.250 ;
      RECT 19.760 17.640 20.140 18.020 ;
      RECT 20.210 0.540 20.590 0.920 ;
      RECT 20.210 6.850 20.590 7.230 ;
      RECT 20.300 0.920 20.500 6.850 ;
      RECT 20.810 -0.190 21.190 0.190 ;
      RECT 20.810 8.650 21.190 9.030 ;
      RECT 20.900 0.190 21.100 8.650 ;
      RECT 21.660 1.250 22.040 1.630 ;
      RECT 21.660 11.650 22.040 12.030 ;
      RECT 21.750 1.630 21.950 11.650 ;
      RECT 21.810 16.680 22.190 17.060 ;
      RECT 22.260 0.440 22.640 0.820 ;
      RECT 22.260 8.650 22.640 9.030 ;
      RECT 22.350 0.820 22.550 8.650 ;
      RECT 22.410 17.840 22.790 18.220 ;
      RECT 23.710 1.175 24.090 1.555 ;
      RECT 23.710 14.050 24.090 14.430 ;
      RECT 23.800 1.555 24.000 14.050 ;
      RECT 24.310 0.440 24.690 0.820 ;
      RECT 24.310 5.650 24.690 6.030 ;
      RECT 24.400 0.820 24.600 5.650 ;
      RECT 24.960 16.680 25.340 17.060 ;
      RECT 25.560 17.415 25.940 17.795 ;
      RECT 25.810 1.450 26.190 1.830 ;
      RECT 25.810 13.450 26.190 13.830 ;
      RECT 25.900 1.830 26.100 13.450 ;
      RECT 26.410 -0.190 26.790 0.190 ;
      RECT 26.410 0.540 26.790 0.920 ;
      RECT 26.410 5.650 26.790 6.030 ;
      RECT 26.500 0.190 26.700 0.540 ;
      RECT 26.500 0.920 26.700 5.650 ;
      RECT 28.510 16.680 28.890 17.060 ;
      RECT 28.760 1.250 29.140 1.630 ;
      RECT 28.760 5.650 29.140 6.030 ;
      RECT 28.850 1.630 29.050 5.650 ;
      RECT 29.110 17.490 29.490 17.870 ;
      RECT 29.360 0.440 29.740 0.820 ;
      RECT 29.360 6.250 29.740 6.630 ;
      RECT 29.450 0.820 29.650 6.250 ;
      RECT 30.810 1.450 31.190 1.830 ;
      RECT 30.810 12.250 31.190 12.630 ;
      RECT 30.900 1.830 31.100 12.250 ;
      RECT 31.160 16.680 31.540 17.060 ;
      RECT 31.410 0.540 31.790 0.920 ;
      RECT 31.410 9.850 31.790 10.230 ;
      RECT 31.500 0.920 31.700 9.850 ;
      RECT 31.760 17.840 32.140 18.220 ;
      RECT 32.860 2.770 33.240 3.150 ;
      RECT 32.860 9.850 33.240 10.230 ;
      RECT 32.950 3.150 33.150 9.850 ;
      RECT 33.460 1.200 33.840 1.580 ;
      RECT 33.460 10.450 33.840 10.830 ;
      RECT 33.550 1.580 33.750 10.450 ;
      RECT 33.760 16.680 34.140 17.060 ;
      RECT 34.360 18.250 34.740 18.630 ;
      RECT 34.910 2.600 35.290 2.980 ;
      RECT 34.910 10.450 35.290 10.830 ;
      RECT 35.000 2.980 35.200 10.450 ;
      RECT 35.510 1.115 35.890 1.495 ;
      RECT 35.510 11.050 35.890 11.430 ;
      RECT 35.600 1.495 35.800 11.050 ;
      RECT 36.910 16.680 37.290 17.060 ;
      RECT 37.510 18.285 37.890 18.665 ;
      RECT 38.410 2.950 38.790 3.330 ;
      RECT 38.410 11.050 38.790 11.430 ;
      RECT 38.500 3.330 38.700 11.050 ;
      RECT 39.010 1.290 39.390 1.670 ;
      RECT 39.010 12.850 39.390 13.230 ;
      RECT 39.100 1.670 39.300 12.850 ;
      RECT 42.610 16.680 42.990 17.060 ;
      RECT 43.210 18.340 43.590 18.720 ;
      RECT 60.060 16.680 60.440 17.060 ;
      RECT 60.660 18.090 61.040 18.470 ;
      RECT 61.260 15.750 61.640 16.130 ;
    LAYER Metal4 ;
      RECT 0.210 5.050 61.040 5.430 ;
      RECT 0.760 4.450 6.990 4.830 ;
      RECT 0.760 16.680 1.140 17.060 ;
      RECT 0.760 17.490 1.140 17.870 ;
      RECT 1.360 13.450 26.190 13.830 ;
      RECT 1.360 15.750 1.740 16.130 ;
      RECT 1.660 6.850 29.490 7.230 ;
      RECT 2.860 8.050 4.690 8.430 ;
      RECT 3.410 16.680 3.790 17.060 ;
      RECT 4.010 12.250 31.540 12.630 ;
      RECT 4.010 17.640 4.390 18.020 ;
      RECT 6.010 16.680 6.390 17.060 ;
      RECT 6.610 17.490 6.990 17.870 ;
      RECT 6.860 3.850 14.890 4.230 ;
      RECT 7.460 7.450 9.290 7.830 ;
      RECT 8.660 16.680 9.040 17.060 ;
      RECT 8.660 17.490 9.040 17.870 ;
      RECT 11.310 16.680 11.690 17.060 ;
      RECT 11.910 17.640 12.290 18.020 ;
      RECT 12.010 9.250 13.840 9.630 ;
      RECT 13.910 16.680 14.290 17.060 ;
      RECT 14.510 17.490 14.890 17.870 ;
      RECT 16.560 16.680 16.940 17.060 ;
      RECT 17.160 17.490 17.540 17.870 ;
      RECT 19.160 16.680 19.540 17.060 ;
      RECT 19.760 17.640 20.140 18.020 ;
      RECT 20.810 8.650 22.640 9.030 ;
      RECT 21.810 16.680 22.190 17.060 ;
      RECT 22.410 5.650 29.140 6.030 ;
      RECT 22.410 17.840 22.790 18.220 ;
      RECT 23.710 14.050 61.640 14.430 ;
      RECT 24.960 16.680 25.340 17.060 ;
      RECT 25.560 6.250 29.740 6.630 ;
      RECT 25.560 17.415 25.940 17.795 ;
      RECT 28.510 16.680 28.890 17.060 ;
      RECT 29.110 17.490 29.490 17.870 ;
      RECT 31.160 16.680 31.540 17.060 ;
      RECT 31.410 9.850 34.140 10.230 ;
      RECT 31.760 17.840 32.140 18.220 ;
      RECT 33.460 10.450 37.290 10.830 ;
      RECT 33.760 16.680 34.140 17.060 ;
      RECT 34.360 18.250 34.740 18.630 ;
      RECT 35.510 11.050 42.990 11.430 ;
      RECT 36.910 16.680 37.290 17.060 ;
      RECT 37.510 18.285 37.890 18.665 ;
      RECT 42.610 16.680 42.990 17.060 ;
      RECT 43.210 18.340 43.590 18.720 ;
      RECT 60.060 16.680 60.440 17.060 ;
      RECT 60.660 18.090 61.040 18.470 ;
      RECT 61.260 15.750 61.640 16.130 ;
    LAYER Metal5 ;
      RECT 0.760 4.450 1.140 4.830 ;
      RECT 0.760 16.680 1.140 17.060 ;
      RECT 0.760 17.490 1.140 17.870 ;
      RECT 0.850 4.830 1.050 16.680 ;
      RECT 0.850 17.060 1.050 17.490 ;
      RECT 1.360 13.450 1.740 13.830 ;
      RECT 1.360 15.750 1.740 16.130 ;
      RECT 1.450 13.830 1.650 15.750 ;
      RECT 3.410 4.450 3.790 4.830 ;
      RECT 3.410 16.680 3.790 17.060 ;
      RECT 3.500 4.830 3.700 16.680 ;
      RECT 4.010 12.250 4.390 12.630 ;
      RECT 4.010 17.640 4.390 18.020 ;
      RECT 4.100 12.630 4.300 17.640 ;
      RECT 6.010 6.850 6.390 7.230 ;
      RECT 6.010 16.680 6.390 17.060 ;
      RECT 6.100 7.230 6.300 16.680 ;
      RECT 6.610 4.450 6.990 4.830 ;
      RECT 6.610 17.490 6.990 17.870 ;
      RECT 6.700 4.830 6.900 17.490 ;
      RECT 8.660 3.850 9.040 4.230 ;
      RECT 8.660 16.680 9.040 17.060 ;
      RECT 8.660 17.490 9.040 17.870 ;
      RECT 8.750 4.230 8.950 16.680 ;
      RECT 8.750 17.060 8.950 17.490 ;
      RECT 11.310 3.850 11.690 4.230 ;
      RECT 11.310 16.680 11.690 17.060 ;
      RECT 11.400 4.230 11.600 16.680 ;
      RECT 11.910 6.850 12.290 7.230 ;
      RECT 11.910 17.640 12.290 18.020 ;
      RECT 12.000 7.230 12.200 17.640 ;
      RECT 13.910 12.250 14.290 12.630 ;
      RECT 13.910 16.680 14.290 17.060 ;
      RECT 14.000 12.630 14.200 16.680 ;
      RECT 14.510 3.850 14.890 4.230 ;
      RECT 14.510 17.490 14.890 17.870 ;
      RECT 14.600 4.230 14.800 17.490 ;
      RECT 16.560 6.850 16.940 7.230 ;
      RECT 16.560 16.680 16.940 17.060 ;
      RECT 16.650 7.230 16.850 16.680 ;
      RECT 17.160 12.250 17.540 12.630 ;
      RECT 17.160 17.490 17.540 17.870 ;
      RECT 17.250 12.630 17.450 17.490 ;
      RECT 19.160 12.250 19.540 12.630 ;
      RECT 19.160 16.680 19.540 17.060 ;
      RECT 19.250 12.630 19.450 16.680 ;
      RECT 19.760 6.850 20.140 7.230 ;
      RECT 19.760 17.640 20.140 18.020 ;
      RECT 19.850 7.230 20.050 17.640 ;
      RECT 21.810 13.450 22.190 13.830 ;
      RECT 21.810 16.680 22.190 17.060 ;
      RECT 21.900 13.830 22.100 16.680 ;
      RECT 22.410 5.650 22.790 6.030 ;
      RECT 22.410 17.840 22.790 18.220 ;
      RECT 22.500 6.030 22.700 17.840 ;
      RECT 24.960 5.650 25.340 6.030 ;
      RECT 24.960 16.680 25.340 17.060 ;
      RECT 25.050 6.030 25.250 16.680 ;
      RECT 25.560 6.250 25.940 6.630 ;
      RECT 25.560 17.415 25.940 17.795 ;
      RECT 25.650 6.630 25.850 17.415 ;
      RECT 28.510 6.250 28.890 6.630 ;
      RECT 28.510 16.680 28.890 17.060 ;
      RECT 28.600 6.630 28.800 16.680 ;
      RECT 29.110 6.850 29.490 7.230 ;
      RECT 29.110 17.490 29.490 17.870 ;
      RECT 29.200 7.230 29.400 17.490 ;
      RECT 31.160 12.250 31.540 12.630 ;
      RECT 31.160 16.680 31.540 17.060 ;
      RECT 31.250 12.630 31.450 16.680 ;
      RECT 31.760 9.850 32.140 10.230 ;
      RECT 31.760 17.840 32.140 18.220 ;
      RECT 31.850 10.230 32.050 17.840 ;
      RECT 33.760 9.850 34.140 10.230 ;
      RECT 33.760 16.680 34.140 17.060 ;
      RECT 33.850 10.230 34.050 16.680 ;
      RECT 34.360 10.450 34.740 10.830 ;
      RECT 34.360 18.250 34.740 18.630 ;
      RECT 34.450 10.830 34.650 18.250 ;
      RECT 36.910 10.450 37.290 10.830 ;
      RECT 36.910 16.680 37.290 17.060 ;
      RECT 37.000 10.830 37.200 16.680 ;
      RECT 37.510 11.050 37.890 11.430 ;
      RECT 37.510 18.285 37.890 18.665 ;
      RECT 37.600 11.430 37.800 18.285 ;
      RECT 42.610 11.050 42.990 11.430 ;
      RECT 42.610 16.680 42.990 17.060 ;
      RECT 42.700 11.430 42.900 16.680 ;
      RECT 43.210 12.850 43.590 13.230 ;
      RECT 43.210 18.340 43.590 18.720 ;
      RECT 43.300 13.230 43.500 18.340 ;
      RECT 60.060 11.650 60.440 12.030 ;
      RECT 60.060 16.680 60.440 17.060 ;
      RECT 60.150 12.030 60.350 16.680 ;
      RECT 60.660 5.050 61.040 5.430 ;
      RECT 60.660 18.090 61.040 18.470 ;
      RECT 60.750 5.430 60.950 18.090 ;
      RECT 61.260 14.050 61.640 14.430 ;
      RECT 61.260 15.750 61.640 16.130 ;
      RECT 61.350 14.430 61.550 15.750 ;
  END
END wake_drv

END LIBRARY
