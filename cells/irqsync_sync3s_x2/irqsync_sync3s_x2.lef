MACRO irqsync_sync3s_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irqsync_sync3s_x2 0 0 ;
  SIZE 29.760 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 27.195 1.600 27.695 1.780 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.940 1.600 22.905 1.760 ;
        RECT 22.455 1.535 22.905 1.600 ;
        RECT 22.455 1.760 22.905 1.825 ;
        RECT 22.620 1.160 22.780 1.535 ;
        RECT 22.620 1.825 22.780 2.790 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.230 1.600 0.900 1.760 ;
        RECT 0.615 1.535 0.900 1.600 ;
        RECT 0.615 1.760 0.900 1.825 ;
        RECT 0.740 1.160 0.900 1.535 ;
        RECT 0.740 1.825 0.900 2.790 ;
    END
  END Q
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 26.175 1.600 26.675 1.780 ;
    END
  END SET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 29.760 4.000 ;
        RECT 0.230 2.080 0.390 3.560 ;
        RECT 1.250 2.320 1.410 3.560 ;
        RECT 10.805 2.320 10.965 3.560 ;
        RECT 13.575 2.080 13.735 3.560 ;
        RECT 15.105 2.080 15.265 3.560 ;
        RECT 16.635 2.080 16.795 3.560 ;
        RECT 18.320 2.320 18.480 3.560 ;
        RECT 19.340 2.320 19.500 3.560 ;
        RECT 2.270 2.320 2.430 3.560 ;
        RECT 22.110 2.080 22.270 3.560 ;
        RECT 23.640 2.080 23.800 3.560 ;
        RECT 25.170 2.080 25.330 3.560 ;
        RECT 26.345 2.320 26.505 3.560 ;
        RECT 27.365 2.080 27.525 3.560 ;
        RECT 28.895 2.080 29.055 3.560 ;
        RECT 5.040 2.080 5.200 3.560 ;
        RECT 6.570 2.080 6.730 3.560 ;
        RECT 8.100 2.080 8.260 3.560 ;
        RECT 9.785 2.320 9.945 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 29.760 0.220 ;
        RECT 0.230 0.220 0.390 1.420 ;
        RECT 1.250 0.220 1.410 1.420 ;
        RECT 10.805 0.220 10.965 1.420 ;
        RECT 13.575 0.220 13.735 1.420 ;
        RECT 15.105 0.220 15.265 1.420 ;
        RECT 16.635 0.220 16.795 1.420 ;
        RECT 18.320 0.220 18.480 1.420 ;
        RECT 19.340 0.220 19.500 1.420 ;
        RECT 2.270 0.220 2.430 1.420 ;
        RECT 22.110 0.220 22.270 1.420 ;
        RECT 23.640 0.220 23.800 1.420 ;
        RECT 25.170 0.220 25.330 1.420 ;
        RECT 26.345 0.220 26.505 1.420 ;
        RECT 27.365 0.220 27.525 1.420 ;
        RECT 28.385 0.220 28.545 1.420 ;
        RECT 28.895 0.220 29.055 1.420 ;
        RECT 5.040 0.220 5.200 1.420 ;
        RECT 6.570 0.220 6.730 1.420 ;
        RECT 8.100 0.220 8.260 1.420 ;
        RECT 9.785 0.220 9.945 1.420 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.180 1.600 1.480 1.900 ;
      RECT 1.760 1.160 1.920 1.600 ;
      RECT 1.760 1.600 2.600 1.760 ;
      RECT 1.760 1.760 1.920 2.580 ;
      RECT 10.295 1.160 10.455 1.600 ;
      RECT 10.295 1.600 11.135 1.760 ;
      RECT 10.295 1.760 10.455 2.580 ;
      RECT 11.315 1.160 11.475 2.580 ;
      RECT 11.500 0.510 11.800 0.810 ;
      RECT 11.500 2.970 11.800 3.270 ;
      RECT 11.800 1.605 12.010 1.895 ;
      RECT 11.825 1.160 11.985 1.605 ;
      RECT 11.825 1.895 11.985 2.580 ;
      RECT 12.530 1.605 12.740 1.895 ;
      RECT 12.555 1.160 12.715 1.605 ;
      RECT 12.555 1.895 12.715 2.580 ;
      RECT 12.740 0.510 13.040 0.810 ;
      RECT 12.740 2.970 13.040 3.270 ;
      RECT 13.065 1.160 13.225 2.790 ;
      RECT 13.405 1.600 14.245 1.760 ;
      RECT 14.060 1.060 14.270 1.350 ;
      RECT 14.085 1.350 14.245 1.600 ;
      RECT 14.085 1.760 14.245 2.790 ;
      RECT 14.270 0.510 14.570 0.810 ;
      RECT 14.270 2.970 14.570 3.270 ;
      RECT 14.595 1.160 14.755 1.600 ;
      RECT 14.595 1.600 15.775 1.760 ;
      RECT 14.595 1.760 14.755 2.790 ;
      RECT 15.445 0.580 16.285 0.740 ;
      RECT 15.615 1.160 15.775 1.600 ;
      RECT 15.615 1.760 15.775 3.040 ;
      RECT 15.615 3.040 16.455 3.200 ;
      RECT 16.100 1.605 17.460 1.760 ;
      RECT 16.100 1.760 16.310 1.895 ;
      RECT 16.125 0.740 16.285 1.600 ;
      RECT 16.125 1.600 17.460 1.605 ;
      RECT 16.125 1.895 16.285 2.790 ;
      RECT 16.975 2.370 17.275 2.670 ;
      RECT 17.300 1.160 17.460 1.600 ;
      RECT 17.785 1.060 17.995 1.350 ;
      RECT 17.810 1.350 17.970 2.790 ;
      RECT 18.250 1.600 18.550 1.900 ;
      RECT 18.830 1.160 18.990 1.600 ;
      RECT 18.830 1.600 19.670 1.760 ;
      RECT 18.830 1.760 18.990 2.580 ;
      RECT 19.850 1.160 20.010 2.580 ;
      RECT 2.780 1.160 2.940 2.580 ;
      RECT 2.965 0.510 3.265 0.810 ;
      RECT 2.965 2.970 3.265 3.270 ;
      RECT 20.035 0.510 20.335 0.810 ;
      RECT 20.035 2.970 20.335 3.270 ;
      RECT 20.335 1.605 20.545 1.895 ;
      RECT 20.360 1.160 20.520 1.605 ;
      RECT 20.360 1.895 20.520 2.580 ;
      RECT 21.065 1.060 21.275 1.350 ;
      RECT 21.090 1.350 21.250 2.580 ;
      RECT 21.275 0.510 21.575 0.810 ;
      RECT 21.275 2.970 21.575 3.270 ;
      RECT 21.600 1.160 21.760 2.790 ;
      RECT 22.805 0.510 23.105 0.810 ;
      RECT 22.805 2.970 23.105 3.270 ;
      RECT 23.130 1.160 23.290 1.600 ;
      RECT 23.130 1.600 24.310 1.760 ;
      RECT 23.130 1.760 23.290 2.790 ;
      RECT 23.980 0.580 24.820 0.740 ;
      RECT 24.150 1.160 24.310 1.600 ;
      RECT 24.150 1.760 24.310 3.040 ;
      RECT 24.150 3.040 24.990 3.200 ;
      RECT 24.635 1.060 24.845 1.350 ;
      RECT 24.660 0.740 24.820 1.060 ;
      RECT 24.660 1.350 24.820 1.600 ;
      RECT 24.660 1.600 25.995 1.760 ;
      RECT 24.660 1.760 24.820 2.790 ;
      RECT 25.510 2.370 25.810 2.670 ;
      RECT 25.835 1.160 25.995 1.600 ;
      RECT 26.830 2.375 27.040 2.665 ;
      RECT 26.855 1.160 27.015 2.375 ;
      RECT 27.850 0.515 28.060 0.805 ;
      RECT 27.875 0.805 28.035 1.600 ;
      RECT 27.875 1.600 28.545 1.760 ;
      RECT 28.060 2.970 28.360 3.270 ;
      RECT 28.385 1.760 28.545 2.790 ;
      RECT 29.235 0.510 29.535 0.810 ;
      RECT 29.380 2.975 29.590 3.265 ;
      RECT 29.405 1.160 29.565 2.975 ;
      RECT 3.265 1.605 3.475 1.895 ;
      RECT 3.290 1.160 3.450 1.605 ;
      RECT 3.290 1.895 3.450 2.580 ;
      RECT 3.995 1.605 4.205 1.895 ;
      RECT 4.020 1.160 4.180 1.605 ;
      RECT 4.020 1.895 4.180 2.580 ;
      RECT 4.205 0.510 4.505 0.810 ;
      RECT 4.205 2.970 4.505 3.270 ;
      RECT 4.530 1.160 4.690 2.790 ;
      RECT 4.870 1.600 5.710 1.760 ;
      RECT 5.525 1.060 5.735 1.350 ;
      RECT 5.550 1.350 5.710 1.600 ;
      RECT 5.550 1.760 5.710 2.790 ;
      RECT 5.735 0.510 6.035 0.810 ;
      RECT 5.735 2.970 6.035 3.270 ;
      RECT 6.060 1.160 6.220 1.600 ;
      RECT 6.060 1.600 7.240 1.760 ;
      RECT 6.060 1.760 6.220 2.790 ;
      RECT 6.910 0.580 7.750 0.740 ;
      RECT 7.080 1.160 7.240 1.600 ;
      RECT 7.080 1.760 7.240 3.040 ;
      RECT 7.080 3.040 7.920 3.200 ;
      RECT 7.565 1.605 8.925 1.760 ;
      RECT 7.565 1.760 7.775 1.895 ;
      RECT 7.590 0.740 7.750 1.600 ;
      RECT 7.590 1.600 8.925 1.605 ;
      RECT 7.590 1.895 7.750 2.790 ;
      RECT 8.440 2.370 8.740 2.670 ;
      RECT 8.765 1.160 8.925 1.600 ;
      RECT 9.250 1.060 9.460 1.350 ;
      RECT 9.275 1.350 9.435 2.790 ;
      RECT 9.715 1.600 10.015 1.900 ;
    LAYER Metal2 ;
      RECT 1.230 1.605 1.430 1.650 ;
      RECT 1.230 1.650 3.470 1.850 ;
      RECT 1.230 1.850 1.430 1.895 ;
      RECT 11.550 0.305 11.750 0.805 ;
      RECT 11.550 2.975 11.750 3.475 ;
      RECT 11.805 1.605 12.005 1.650 ;
      RECT 11.805 1.850 12.005 1.895 ;
      RECT 12.535 1.605 12.735 1.650 ;
      RECT 12.535 1.650 16.305 1.850 ;
      RECT 12.535 1.850 12.735 1.895 ;
      RECT 12.790 0.305 12.990 0.805 ;
      RECT 12.790 2.975 12.990 3.475 ;
      RECT 14.065 1.060 14.265 1.105 ;
      RECT 14.065 1.105 17.990 1.305 ;
      RECT 14.065 1.305 14.265 1.350 ;
      RECT 14.320 0.305 14.520 0.805 ;
      RECT 14.320 2.975 14.520 3.475 ;
      RECT 16.105 1.605 16.305 1.650 ;
      RECT 16.105 1.850 16.305 1.895 ;
      RECT 17.025 2.375 17.225 2.420 ;
      RECT 17.025 2.620 17.225 2.665 ;
      RECT 17.790 1.060 17.990 1.105 ;
      RECT 17.790 1.305 17.990 1.350 ;
      RECT 18.300 1.605 18.500 1.650 ;
      RECT 18.300 1.650 20.540 1.850 ;
      RECT 18.300 1.850 18.500 1.895 ;
      RECT 20.085 0.305 20.285 0.805 ;
      RECT 20.085 2.975 20.285 3.475 ;
      RECT 20.340 1.605 20.540 1.650 ;
      RECT 20.340 1.850 20.540 1.895 ;
      RECT 21.070 1.060 21.270 1.105 ;
      RECT 21.070 1.105 24.840 1.305 ;
      RECT 21.070 1.305 21.270 1.350 ;
      RECT 21.325 0.305 21.525 0.805 ;
      RECT 21.325 2.975 21.525 3.475 ;
      RECT 22.855 0.305 23.055 0.805 ;
      RECT 22.855 2.975 23.055 3.475 ;
      RECT 24.640 1.060 24.840 1.105 ;
      RECT 24.640 1.305 24.840 1.350 ;
      RECT 25.560 2.375 25.760 2.420 ;
      RECT 25.560 2.620 25.760 2.665 ;
      RECT 26.835 2.375 27.035 2.420 ;
      RECT 26.835 2.620 27.035 2.665 ;
      RECT 27.855 0.305 28.055 0.805 ;
      RECT 28.110 2.620 28.310 3.265 ;
      RECT 29.285 0.305 29.485 0.805 ;
      RECT 29.385 2.975 29.585 3.475 ;
      RECT 3.015 0.105 29.485 0.305 ;
      RECT 3.015 0.305 3.215 0.805 ;
      RECT 3.015 2.975 3.215 3.475 ;
      RECT 3.015 3.475 29.585 3.675 ;
      RECT 3.270 1.605 3.470 1.650 ;
      RECT 3.270 1.850 3.470 1.895 ;
      RECT 4.000 1.605 4.200 1.650 ;
      RECT 4.000 1.650 7.770 1.850 ;
      RECT 4.000 1.850 4.200 1.895 ;
      RECT 4.255 0.305 4.455 0.805 ;
      RECT 4.255 2.975 4.455 3.475 ;
      RECT 5.530 1.060 5.730 1.105 ;
      RECT 5.530 1.105 9.455 1.305 ;
      RECT 5.530 1.305 5.730 1.350 ;
      RECT 5.785 0.305 5.985 0.805 ;
      RECT 5.785 2.975 5.985 3.475 ;
      RECT 7.570 1.605 7.770 1.650 ;
      RECT 7.570 1.850 7.770 1.895 ;
      RECT 8.490 2.375 8.690 2.420 ;
      RECT 8.490 2.420 28.310 2.620 ;
      RECT 8.490 2.620 8.690 2.665 ;
      RECT 9.255 1.060 9.455 1.105 ;
      RECT 9.255 1.305 9.455 1.350 ;
      RECT 9.765 1.605 9.965 1.650 ;
      RECT 9.765 1.650 12.005 1.850 ;
      RECT 9.765 1.850 9.965 1.895 ;
  END
END irqsync_sync3s_x2
