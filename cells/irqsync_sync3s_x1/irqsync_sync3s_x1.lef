MACRO irqsync_sync3s_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irqsync_sync3s_x1 0 0 ;
  SIZE 29.760 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 26.785 1.600 27.285 1.780 ;
        RECT 27.015 1.535 27.225 1.600 ;
        RECT 27.015 1.780 27.225 1.825 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.380 1.600 22.220 1.760 ;
        RECT 21.495 1.535 22.220 1.600 ;
        RECT 21.495 1.760 22.220 1.825 ;
        RECT 22.060 1.160 22.220 1.535 ;
        RECT 22.060 1.825 22.220 2.790 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.535 0.345 1.825 ;
        RECT 0.180 1.160 0.340 1.535 ;
        RECT 0.180 1.825 0.340 2.790 ;
    END
  END Q
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 25.615 1.600 26.265 1.760 ;
        RECT 25.815 1.535 26.265 1.600 ;
        RECT 25.815 1.760 26.265 1.825 ;
    END
  END SET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 29.760 4.000 ;
        RECT 0.690 2.320 0.850 3.560 ;
        RECT 1.710 2.320 1.870 3.560 ;
        RECT 10.245 2.320 10.405 3.560 ;
        RECT 13.015 2.080 13.175 3.560 ;
        RECT 14.545 2.080 14.705 3.560 ;
        RECT 16.075 2.080 16.235 3.560 ;
        RECT 17.760 2.320 17.920 3.560 ;
        RECT 18.780 2.320 18.940 3.560 ;
        RECT 21.550 2.080 21.710 3.560 ;
        RECT 23.080 2.080 23.240 3.560 ;
        RECT 24.610 2.080 24.770 3.560 ;
        RECT 25.785 2.320 25.945 3.560 ;
        RECT 26.955 2.080 27.115 3.560 ;
        RECT 28.485 2.080 28.645 3.560 ;
        RECT 4.480 2.080 4.640 3.560 ;
        RECT 6.010 2.080 6.170 3.560 ;
        RECT 7.540 2.080 7.700 3.560 ;
        RECT 9.225 2.320 9.385 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 29.760 0.220 ;
        RECT 0.690 0.220 0.850 1.420 ;
        RECT 1.710 0.220 1.870 1.420 ;
        RECT 10.245 0.220 10.405 1.420 ;
        RECT 13.015 0.220 13.175 1.420 ;
        RECT 14.545 0.220 14.705 1.420 ;
        RECT 16.075 0.220 16.235 1.420 ;
        RECT 17.760 0.220 17.920 1.420 ;
        RECT 18.780 0.220 18.940 1.420 ;
        RECT 21.500 1.195 21.760 1.355 ;
        RECT 21.550 0.220 21.710 1.195 ;
        RECT 23.080 0.220 23.240 1.420 ;
        RECT 24.610 0.220 24.770 1.420 ;
        RECT 25.735 1.195 25.995 1.355 ;
        RECT 25.785 0.220 25.945 1.195 ;
        RECT 26.905 1.195 27.165 1.355 ;
        RECT 26.955 0.220 27.115 1.195 ;
        RECT 27.975 0.220 28.135 1.420 ;
        RECT 28.485 0.220 28.645 1.420 ;
        RECT 4.480 0.220 4.640 1.420 ;
        RECT 6.010 0.220 6.170 1.420 ;
        RECT 7.540 0.220 7.700 1.420 ;
        RECT 9.225 0.220 9.385 1.420 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.620 1.600 0.920 1.900 ;
      RECT 1.200 1.160 1.360 1.600 ;
      RECT 1.200 1.600 2.040 1.760 ;
      RECT 1.200 1.760 1.360 2.580 ;
      RECT 10.755 1.160 10.915 2.580 ;
      RECT 10.940 0.510 11.240 0.810 ;
      RECT 10.940 2.970 11.240 3.270 ;
      RECT 11.240 1.605 11.450 1.895 ;
      RECT 11.265 1.160 11.425 1.605 ;
      RECT 11.265 1.895 11.425 2.580 ;
      RECT 11.970 1.605 12.180 1.895 ;
      RECT 11.995 1.160 12.155 1.605 ;
      RECT 11.995 1.895 12.155 2.580 ;
      RECT 12.180 0.510 12.480 0.810 ;
      RECT 12.180 2.970 12.480 3.270 ;
      RECT 12.505 1.160 12.665 2.790 ;
      RECT 12.845 1.600 13.685 1.760 ;
      RECT 13.500 1.060 13.710 1.350 ;
      RECT 13.525 1.350 13.685 1.600 ;
      RECT 13.525 1.760 13.685 2.790 ;
      RECT 13.710 0.510 14.010 0.810 ;
      RECT 13.710 2.970 14.010 3.270 ;
      RECT 14.035 1.160 14.195 1.600 ;
      RECT 14.035 1.600 15.215 1.760 ;
      RECT 14.035 1.760 14.195 2.790 ;
      RECT 14.885 0.580 15.725 0.740 ;
      RECT 15.055 1.160 15.215 1.600 ;
      RECT 15.055 1.760 15.215 3.040 ;
      RECT 15.055 3.040 15.895 3.200 ;
      RECT 15.540 1.605 16.900 1.760 ;
      RECT 15.540 1.760 15.750 1.895 ;
      RECT 15.565 0.740 15.725 1.600 ;
      RECT 15.565 1.600 16.900 1.605 ;
      RECT 15.565 1.895 15.725 2.790 ;
      RECT 16.415 2.370 16.715 2.670 ;
      RECT 16.740 1.160 16.900 1.600 ;
      RECT 17.225 1.060 17.435 1.350 ;
      RECT 17.250 1.350 17.410 2.790 ;
      RECT 17.690 1.600 17.990 1.900 ;
      RECT 18.270 1.160 18.430 1.600 ;
      RECT 18.270 1.600 19.110 1.760 ;
      RECT 18.270 1.760 18.430 2.580 ;
      RECT 19.290 1.160 19.450 2.580 ;
      RECT 19.475 0.510 19.775 0.810 ;
      RECT 19.475 2.970 19.775 3.270 ;
      RECT 19.775 1.605 19.985 1.895 ;
      RECT 19.800 1.160 19.960 1.605 ;
      RECT 19.800 1.895 19.960 2.580 ;
      RECT 2.220 1.160 2.380 2.580 ;
      RECT 2.405 0.510 2.705 0.810 ;
      RECT 2.405 2.970 2.705 3.270 ;
      RECT 2.705 1.605 2.915 1.895 ;
      RECT 2.730 1.160 2.890 1.605 ;
      RECT 2.730 1.895 2.890 2.580 ;
      RECT 20.505 1.060 20.715 1.350 ;
      RECT 20.530 1.350 20.690 2.580 ;
      RECT 20.715 0.510 21.015 0.810 ;
      RECT 20.715 2.970 21.015 3.270 ;
      RECT 21.040 1.160 21.200 2.790 ;
      RECT 22.245 0.510 22.545 0.810 ;
      RECT 22.245 2.970 22.545 3.270 ;
      RECT 22.570 1.160 22.730 1.600 ;
      RECT 22.570 1.600 23.750 1.760 ;
      RECT 22.570 1.760 22.730 2.790 ;
      RECT 23.420 0.580 24.260 0.740 ;
      RECT 23.590 1.160 23.750 1.600 ;
      RECT 23.590 1.760 23.750 3.040 ;
      RECT 23.590 3.040 24.430 3.200 ;
      RECT 24.075 1.060 24.285 1.350 ;
      RECT 24.100 0.740 24.260 1.060 ;
      RECT 24.100 1.350 24.260 1.600 ;
      RECT 24.100 1.600 25.435 1.760 ;
      RECT 24.100 1.760 24.260 2.790 ;
      RECT 24.950 2.370 25.250 2.670 ;
      RECT 25.275 1.160 25.435 1.600 ;
      RECT 26.420 2.375 26.630 2.665 ;
      RECT 26.445 1.160 26.605 2.375 ;
      RECT 27.440 0.515 27.650 0.805 ;
      RECT 27.465 0.805 27.625 1.600 ;
      RECT 27.465 1.600 28.135 1.760 ;
      RECT 27.650 2.970 27.950 3.270 ;
      RECT 27.975 1.760 28.135 2.790 ;
      RECT 28.825 0.510 29.125 0.810 ;
      RECT 28.970 2.975 29.180 3.265 ;
      RECT 28.995 1.160 29.155 2.975 ;
      RECT 3.435 1.605 3.645 1.895 ;
      RECT 3.460 1.160 3.620 1.605 ;
      RECT 3.460 1.895 3.620 2.580 ;
      RECT 3.645 0.510 3.945 0.810 ;
      RECT 3.645 2.970 3.945 3.270 ;
      RECT 3.970 1.160 4.130 2.790 ;
      RECT 4.310 1.600 5.150 1.760 ;
      RECT 4.965 1.060 5.175 1.350 ;
      RECT 4.990 1.350 5.150 1.600 ;
      RECT 4.990 1.760 5.150 2.790 ;
      RECT 5.175 0.510 5.475 0.810 ;
      RECT 5.175 2.970 5.475 3.270 ;
      RECT 5.500 1.160 5.660 1.600 ;
      RECT 5.500 1.600 6.680 1.760 ;
      RECT 5.500 1.760 5.660 2.790 ;
      RECT 6.350 0.580 7.190 0.740 ;
      RECT 6.520 1.160 6.680 1.600 ;
      RECT 6.520 1.760 6.680 3.040 ;
      RECT 6.520 3.040 7.360 3.200 ;
      RECT 7.005 1.605 8.365 1.760 ;
      RECT 7.005 1.760 7.215 1.895 ;
      RECT 7.030 0.740 7.190 1.600 ;
      RECT 7.030 1.600 8.365 1.605 ;
      RECT 7.030 1.895 7.190 2.790 ;
      RECT 7.880 2.370 8.180 2.670 ;
      RECT 8.205 1.160 8.365 1.600 ;
      RECT 8.690 1.060 8.900 1.350 ;
      RECT 8.715 1.350 8.875 2.790 ;
      RECT 9.155 1.600 9.455 1.900 ;
      RECT 9.735 1.160 9.895 1.600 ;
      RECT 9.735 1.600 10.575 1.760 ;
      RECT 9.735 1.760 9.895 2.580 ;
    LAYER Metal2 ;
      RECT 0.625 1.650 2.955 1.850 ;
      RECT 10.990 0.305 11.190 0.805 ;
      RECT 10.990 2.975 11.190 3.475 ;
      RECT 11.930 1.650 15.790 1.850 ;
      RECT 12.230 0.305 12.430 0.805 ;
      RECT 12.230 2.975 12.430 3.475 ;
      RECT 13.460 1.105 17.475 1.305 ;
      RECT 13.760 0.305 13.960 0.805 ;
      RECT 13.760 2.975 13.960 3.475 ;
      RECT 17.695 1.650 20.025 1.850 ;
      RECT 19.525 0.305 19.725 0.805 ;
      RECT 19.525 2.975 19.725 3.475 ;
      RECT 2.455 0.105 29.075 0.305 ;
      RECT 2.455 0.305 2.655 0.805 ;
      RECT 2.455 2.975 2.655 3.475 ;
      RECT 2.455 3.475 29.175 3.675 ;
      RECT 20.465 1.105 24.325 1.305 ;
      RECT 20.765 0.305 20.965 0.805 ;
      RECT 20.765 2.975 20.965 3.475 ;
      RECT 22.295 0.305 22.495 0.805 ;
      RECT 22.295 2.975 22.495 3.475 ;
      RECT 27.445 0.305 27.645 0.805 ;
      RECT 27.700 2.620 27.900 3.265 ;
      RECT 28.875 0.305 29.075 0.805 ;
      RECT 28.975 2.975 29.175 3.475 ;
      RECT 3.395 1.650 7.255 1.850 ;
      RECT 3.695 0.305 3.895 0.805 ;
      RECT 3.695 2.975 3.895 3.475 ;
      RECT 4.925 1.105 8.940 1.305 ;
      RECT 5.225 0.305 5.425 0.805 ;
      RECT 5.225 2.975 5.425 3.475 ;
      RECT 7.885 2.420 27.900 2.620 ;
      RECT 9.160 1.650 11.490 1.850 ;
  END
END irqsync_sync3s_x1
