MACRO irqsync_sync3s_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irqsync_sync3s_x1 0 0 ;
  SIZE 29.280 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 26.655 1.600 27.155 1.780 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.400 1.600 22.240 1.760 ;
        RECT 21.975 1.535 22.240 1.600 ;
        RECT 21.975 1.760 22.240 1.825 ;
        RECT 22.080 1.160 22.240 1.535 ;
        RECT 22.080 1.825 22.240 2.790 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.145 1.575 0.360 1.785 ;
        RECT 0.135 1.535 0.360 1.575 ;
        RECT 0.135 1.785 0.360 1.825 ;
        RECT 0.200 1.160 0.360 1.535 ;
        RECT 0.200 1.825 0.360 2.790 ;
    END
  END Q
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 25.635 1.600 26.135 1.780 ;
    END
  END SET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 29.280 4.000 ;
        RECT 0.710 2.320 0.870 3.560 ;
        RECT 1.730 2.320 1.890 3.560 ;
        RECT 10.265 2.320 10.425 3.560 ;
        RECT 13.035 2.080 13.195 3.560 ;
        RECT 14.565 2.080 14.725 3.560 ;
        RECT 16.095 2.080 16.255 3.560 ;
        RECT 17.780 2.320 17.940 3.560 ;
        RECT 18.800 2.320 18.960 3.560 ;
        RECT 21.570 2.080 21.730 3.560 ;
        RECT 23.100 2.080 23.260 3.560 ;
        RECT 24.630 2.080 24.790 3.560 ;
        RECT 25.805 2.320 25.965 3.560 ;
        RECT 26.825 2.080 26.985 3.560 ;
        RECT 28.355 2.080 28.515 3.560 ;
        RECT 4.500 2.080 4.660 3.560 ;
        RECT 6.030 2.080 6.190 3.560 ;
        RECT 7.560 2.080 7.720 3.560 ;
        RECT 9.245 2.320 9.405 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 29.280 0.220 ;
        RECT 0.710 0.220 0.870 1.420 ;
        RECT 1.730 0.220 1.890 1.420 ;
        RECT 10.265 0.220 10.425 1.420 ;
        RECT 13.035 0.220 13.195 1.420 ;
        RECT 14.565 0.220 14.725 1.420 ;
        RECT 16.095 0.220 16.255 1.420 ;
        RECT 17.780 0.220 17.940 1.420 ;
        RECT 18.800 0.220 18.960 1.420 ;
        RECT 21.570 0.220 21.730 1.420 ;
        RECT 23.100 0.220 23.260 1.420 ;
        RECT 24.630 0.220 24.790 1.420 ;
        RECT 25.805 0.220 25.965 1.420 ;
        RECT 26.825 0.220 26.985 1.420 ;
        RECT 27.845 0.220 28.005 1.420 ;
        RECT 28.355 0.220 28.515 1.420 ;
        RECT 4.500 0.220 4.660 1.420 ;
        RECT 6.030 0.220 6.190 1.420 ;
        RECT 7.560 0.220 7.720 1.420 ;
        RECT 9.245 0.220 9.405 1.420 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.640 1.600 0.940 1.900 ;
      RECT 1.220 1.160 1.380 1.600 ;
      RECT 1.220 1.600 2.060 1.760 ;
      RECT 1.220 1.760 1.380 2.580 ;
      RECT 10.775 1.160 10.935 2.580 ;
      RECT 10.960 0.510 11.260 0.810 ;
      RECT 10.960 2.970 11.260 3.270 ;
      RECT 11.260 1.605 11.470 1.895 ;
      RECT 11.285 1.160 11.445 1.605 ;
      RECT 11.285 1.895 11.445 2.580 ;
      RECT 11.990 1.605 12.200 1.895 ;
      RECT 12.015 1.160 12.175 1.605 ;
      RECT 12.015 1.895 12.175 2.580 ;
      RECT 12.200 0.510 12.500 0.810 ;
      RECT 12.200 2.970 12.500 3.270 ;
      RECT 12.525 1.160 12.685 2.790 ;
      RECT 12.865 1.600 13.705 1.760 ;
      RECT 13.520 1.060 13.730 1.350 ;
      RECT 13.545 1.350 13.705 1.600 ;
      RECT 13.545 1.760 13.705 2.790 ;
      RECT 13.730 0.510 14.030 0.810 ;
      RECT 13.730 2.970 14.030 3.270 ;
      RECT 14.055 1.160 14.215 1.600 ;
      RECT 14.055 1.600 15.235 1.760 ;
      RECT 14.055 1.760 14.215 2.790 ;
      RECT 14.905 0.580 15.745 0.740 ;
      RECT 15.075 1.160 15.235 1.600 ;
      RECT 15.075 1.760 15.235 3.040 ;
      RECT 15.075 3.040 15.915 3.200 ;
      RECT 15.560 1.605 16.920 1.760 ;
      RECT 15.560 1.760 15.770 1.895 ;
      RECT 15.585 0.740 15.745 1.600 ;
      RECT 15.585 1.600 16.920 1.605 ;
      RECT 15.585 1.895 15.745 2.790 ;
      RECT 16.435 2.370 16.735 2.670 ;
      RECT 16.760 1.160 16.920 1.600 ;
      RECT 17.245 1.060 17.455 1.350 ;
      RECT 17.270 1.350 17.430 2.790 ;
      RECT 17.710 1.600 18.010 1.900 ;
      RECT 18.290 1.160 18.450 1.600 ;
      RECT 18.290 1.600 19.130 1.760 ;
      RECT 18.290 1.760 18.450 2.580 ;
      RECT 19.310 1.160 19.470 2.580 ;
      RECT 19.495 0.510 19.795 0.810 ;
      RECT 19.495 2.970 19.795 3.270 ;
      RECT 19.795 1.605 20.005 1.895 ;
      RECT 19.820 1.160 19.980 1.605 ;
      RECT 19.820 1.895 19.980 2.580 ;
      RECT 2.240 1.160 2.400 2.580 ;
      RECT 2.425 0.510 2.725 0.810 ;
      RECT 2.425 2.970 2.725 3.270 ;
      RECT 2.725 1.605 2.935 1.895 ;
      RECT 2.750 1.160 2.910 1.605 ;
      RECT 2.750 1.895 2.910 2.580 ;
      RECT 20.525 1.060 20.735 1.350 ;
      RECT 20.550 1.350 20.710 2.580 ;
      RECT 20.735 0.510 21.035 0.810 ;
      RECT 20.735 2.970 21.035 3.270 ;
      RECT 21.060 1.160 21.220 2.790 ;
      RECT 22.265 0.510 22.565 0.810 ;
      RECT 22.265 2.970 22.565 3.270 ;
      RECT 22.590 1.160 22.750 1.600 ;
      RECT 22.590 1.600 23.770 1.760 ;
      RECT 22.590 1.760 22.750 2.790 ;
      RECT 23.440 0.580 24.280 0.740 ;
      RECT 23.610 1.160 23.770 1.600 ;
      RECT 23.610 1.760 23.770 3.040 ;
      RECT 23.610 3.040 24.450 3.200 ;
      RECT 24.095 1.060 24.305 1.350 ;
      RECT 24.120 0.740 24.280 1.060 ;
      RECT 24.120 1.350 24.280 1.600 ;
      RECT 24.120 1.600 25.455 1.760 ;
      RECT 24.120 1.760 24.280 2.790 ;
      RECT 24.970 2.370 25.270 2.670 ;
      RECT 25.295 1.160 25.455 1.600 ;
      RECT 26.290 2.375 26.500 2.665 ;
      RECT 26.315 1.160 26.475 2.375 ;
      RECT 27.310 0.515 27.520 0.805 ;
      RECT 27.335 0.805 27.495 1.600 ;
      RECT 27.335 1.600 28.005 1.760 ;
      RECT 27.520 2.970 27.820 3.270 ;
      RECT 27.845 1.760 28.005 2.790 ;
      RECT 28.695 0.510 28.995 0.810 ;
      RECT 28.840 2.975 29.050 3.265 ;
      RECT 28.865 1.160 29.025 2.975 ;
      RECT 3.455 1.605 3.665 1.895 ;
      RECT 3.480 1.160 3.640 1.605 ;
      RECT 3.480 1.895 3.640 2.580 ;
      RECT 3.665 0.510 3.965 0.810 ;
      RECT 3.665 2.970 3.965 3.270 ;
      RECT 3.990 1.160 4.150 2.790 ;
      RECT 4.330 1.600 5.170 1.760 ;
      RECT 4.985 1.060 5.195 1.350 ;
      RECT 5.010 1.350 5.170 1.600 ;
      RECT 5.010 1.760 5.170 2.790 ;
      RECT 5.195 0.510 5.495 0.810 ;
      RECT 5.195 2.970 5.495 3.270 ;
      RECT 5.520 1.160 5.680 1.600 ;
      RECT 5.520 1.600 6.700 1.760 ;
      RECT 5.520 1.760 5.680 2.790 ;
      RECT 6.370 0.580 7.210 0.740 ;
      RECT 6.540 1.160 6.700 1.600 ;
      RECT 6.540 1.760 6.700 3.040 ;
      RECT 6.540 3.040 7.380 3.200 ;
      RECT 7.025 1.605 8.385 1.760 ;
      RECT 7.025 1.760 7.235 1.895 ;
      RECT 7.050 0.740 7.210 1.600 ;
      RECT 7.050 1.600 8.385 1.605 ;
      RECT 7.050 1.895 7.210 2.790 ;
      RECT 7.900 2.370 8.200 2.670 ;
      RECT 8.225 1.160 8.385 1.600 ;
      RECT 8.710 1.060 8.920 1.350 ;
      RECT 8.735 1.350 8.895 2.790 ;
      RECT 9.175 1.600 9.475 1.900 ;
      RECT 9.755 1.160 9.915 1.600 ;
      RECT 9.755 1.600 10.595 1.760 ;
      RECT 9.755 1.760 9.915 2.580 ;
    LAYER Metal2 ;
      RECT 0.690 1.605 0.890 1.650 ;
      RECT 0.690 1.650 2.930 1.850 ;
      RECT 0.690 1.850 0.890 1.895 ;
      RECT 11.010 0.305 11.210 0.805 ;
      RECT 11.010 2.975 11.210 3.475 ;
      RECT 11.265 1.605 11.465 1.650 ;
      RECT 11.265 1.850 11.465 1.895 ;
      RECT 11.995 1.605 12.195 1.650 ;
      RECT 11.995 1.650 15.765 1.850 ;
      RECT 11.995 1.850 12.195 1.895 ;
      RECT 12.250 0.305 12.450 0.805 ;
      RECT 12.250 2.975 12.450 3.475 ;
      RECT 13.525 1.060 13.725 1.105 ;
      RECT 13.525 1.105 17.450 1.305 ;
      RECT 13.525 1.305 13.725 1.350 ;
      RECT 13.780 0.305 13.980 0.805 ;
      RECT 13.780 2.975 13.980 3.475 ;
      RECT 15.565 1.605 15.765 1.650 ;
      RECT 15.565 1.850 15.765 1.895 ;
      RECT 16.485 2.375 16.685 2.420 ;
      RECT 16.485 2.620 16.685 2.665 ;
      RECT 17.250 1.060 17.450 1.105 ;
      RECT 17.250 1.305 17.450 1.350 ;
      RECT 17.760 1.605 17.960 1.650 ;
      RECT 17.760 1.650 20.000 1.850 ;
      RECT 17.760 1.850 17.960 1.895 ;
      RECT 19.545 0.305 19.745 0.805 ;
      RECT 19.545 2.975 19.745 3.475 ;
      RECT 19.800 1.605 20.000 1.650 ;
      RECT 19.800 1.850 20.000 1.895 ;
      RECT 2.475 0.105 28.945 0.305 ;
      RECT 2.475 0.305 2.675 0.805 ;
      RECT 2.475 2.975 2.675 3.475 ;
      RECT 2.475 3.475 29.045 3.675 ;
      RECT 2.730 1.605 2.930 1.650 ;
      RECT 2.730 1.850 2.930 1.895 ;
      RECT 20.530 1.060 20.730 1.105 ;
      RECT 20.530 1.105 24.300 1.305 ;
      RECT 20.530 1.305 20.730 1.350 ;
      RECT 20.785 0.305 20.985 0.805 ;
      RECT 20.785 2.975 20.985 3.475 ;
      RECT 22.315 0.305 22.515 0.805 ;
      RECT 22.315 2.975 22.515 3.475 ;
      RECT 24.100 1.060 24.300 1.105 ;
      RECT 24.100 1.305 24.300 1.350 ;
      RECT 25.020 2.375 25.220 2.420 ;
      RECT 25.020 2.620 25.220 2.665 ;
      RECT 26.295 2.375 26.495 2.420 ;
      RECT 26.295 2.620 26.495 2.665 ;
      RECT 27.315 0.305 27.515 0.805 ;
      RECT 27.570 2.620 27.770 3.265 ;
      RECT 28.745 0.305 28.945 0.805 ;
      RECT 28.845 2.975 29.045 3.475 ;
      RECT 3.460 1.605 3.660 1.650 ;
      RECT 3.460 1.650 7.230 1.850 ;
      RECT 3.460 1.850 3.660 1.895 ;
      RECT 3.715 0.305 3.915 0.805 ;
      RECT 3.715 2.975 3.915 3.475 ;
      RECT 4.990 1.060 5.190 1.105 ;
      RECT 4.990 1.105 8.915 1.305 ;
      RECT 4.990 1.305 5.190 1.350 ;
      RECT 5.245 0.305 5.445 0.805 ;
      RECT 5.245 2.975 5.445 3.475 ;
      RECT 7.030 1.605 7.230 1.650 ;
      RECT 7.030 1.850 7.230 1.895 ;
      RECT 7.950 2.375 8.150 2.420 ;
      RECT 7.950 2.420 27.770 2.620 ;
      RECT 7.950 2.620 8.150 2.665 ;
      RECT 8.715 1.060 8.915 1.105 ;
      RECT 8.715 1.305 8.915 1.350 ;
      RECT 9.225 1.605 9.425 1.650 ;
      RECT 9.225 1.650 11.465 1.850 ;
      RECT 9.225 1.850 9.425 1.895 ;
  END
END irqsync_sync3s_x1
