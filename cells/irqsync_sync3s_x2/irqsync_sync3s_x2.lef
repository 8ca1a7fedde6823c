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
        RECT 27.210 1.600 27.710 1.780 ;
        RECT 27.255 1.535 27.705 1.600 ;
        RECT 27.255 1.780 27.705 1.825 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.955 1.600 22.795 1.760 ;
        RECT 22.215 1.535 22.795 1.600 ;
        RECT 22.215 1.760 22.795 1.825 ;
        RECT 22.635 1.160 22.795 1.535 ;
        RECT 22.635 1.825 22.795 2.790 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.245 1.600 0.915 1.760 ;
        RECT 0.375 1.535 0.915 1.600 ;
        RECT 0.375 1.760 0.915 1.825 ;
        RECT 0.755 1.160 0.915 1.535 ;
        RECT 0.755 1.825 0.915 2.790 ;
    END
  END Q
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 26.190 1.600 26.690 1.780 ;
        RECT 26.295 1.535 26.505 1.600 ;
        RECT 26.295 1.780 26.505 1.825 ;
    END
  END SET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 29.760 4.000 ;
        RECT 0.245 2.080 0.405 3.560 ;
        RECT 1.265 2.320 1.425 3.560 ;
        RECT 10.820 2.320 10.980 3.560 ;
        RECT 13.590 2.080 13.750 3.560 ;
        RECT 15.120 2.080 15.280 3.560 ;
        RECT 16.650 2.080 16.810 3.560 ;
        RECT 18.335 2.320 18.495 3.560 ;
        RECT 19.355 2.320 19.515 3.560 ;
        RECT 2.285 2.320 2.445 3.560 ;
        RECT 22.125 2.080 22.285 3.560 ;
        RECT 23.655 2.080 23.815 3.560 ;
        RECT 25.185 2.080 25.345 3.560 ;
        RECT 26.360 2.320 26.520 3.560 ;
        RECT 27.380 2.080 27.540 3.560 ;
        RECT 28.910 2.080 29.070 3.560 ;
        RECT 5.055 2.080 5.215 3.560 ;
        RECT 6.585 2.080 6.745 3.560 ;
        RECT 8.115 2.080 8.275 3.560 ;
        RECT 9.800 2.320 9.960 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 29.760 0.220 ;
        RECT 0.195 1.195 0.455 1.355 ;
        RECT 0.245 0.220 0.405 1.195 ;
        RECT 1.265 0.220 1.425 1.420 ;
        RECT 10.820 0.220 10.980 1.420 ;
        RECT 13.590 0.220 13.750 1.420 ;
        RECT 15.120 0.220 15.280 1.420 ;
        RECT 16.650 0.220 16.810 1.420 ;
        RECT 18.335 0.220 18.495 1.420 ;
        RECT 19.355 0.220 19.515 1.420 ;
        RECT 2.285 0.220 2.445 1.420 ;
        RECT 22.075 1.195 22.335 1.355 ;
        RECT 22.125 0.220 22.285 1.195 ;
        RECT 23.655 0.220 23.815 1.420 ;
        RECT 25.185 0.220 25.345 1.420 ;
        RECT 26.310 1.195 26.570 1.355 ;
        RECT 26.360 0.220 26.520 1.195 ;
        RECT 27.330 1.195 27.590 1.355 ;
        RECT 27.380 0.220 27.540 1.195 ;
        RECT 28.400 0.220 28.560 1.420 ;
        RECT 28.910 0.220 29.070 1.420 ;
        RECT 5.055 0.220 5.215 1.420 ;
        RECT 6.585 0.220 6.745 1.420 ;
        RECT 8.115 0.220 8.275 1.420 ;
        RECT 9.800 0.220 9.960 1.420 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.195 1.600 1.495 1.900 ;
      RECT 1.775 1.160 1.935 1.600 ;
      RECT 1.775 1.600 2.615 1.760 ;
      RECT 1.775 1.760 1.935 2.580 ;
      RECT 10.310 1.160 10.470 1.600 ;
      RECT 10.310 1.600 11.150 1.760 ;
      RECT 10.310 1.760 10.470 2.580 ;
      RECT 11.330 1.160 11.490 2.580 ;
      RECT 11.515 0.510 11.815 0.810 ;
      RECT 11.515 2.970 11.815 3.270 ;
      RECT 11.815 1.605 12.025 1.895 ;
      RECT 11.840 1.160 12.000 1.605 ;
      RECT 11.840 1.895 12.000 2.580 ;
      RECT 12.545 1.605 12.755 1.895 ;
      RECT 12.570 1.160 12.730 1.605 ;
      RECT 12.570 1.895 12.730 2.580 ;
      RECT 12.755 0.510 13.055 0.810 ;
      RECT 12.755 2.970 13.055 3.270 ;
      RECT 13.080 1.160 13.240 2.790 ;
      RECT 13.420 1.600 14.260 1.760 ;
      RECT 14.075 1.060 14.285 1.350 ;
      RECT 14.100 1.350 14.260 1.600 ;
      RECT 14.100 1.760 14.260 2.790 ;
      RECT 14.285 0.510 14.585 0.810 ;
      RECT 14.285 2.970 14.585 3.270 ;
      RECT 14.610 1.160 14.770 1.600 ;
      RECT 14.610 1.600 15.790 1.760 ;
      RECT 14.610 1.760 14.770 2.790 ;
      RECT 15.460 0.580 16.300 0.740 ;
      RECT 15.630 1.160 15.790 1.600 ;
      RECT 15.630 1.760 15.790 3.040 ;
      RECT 15.630 3.040 16.470 3.200 ;
      RECT 16.115 1.605 17.475 1.760 ;
      RECT 16.115 1.760 16.325 1.895 ;
      RECT 16.140 0.740 16.300 1.600 ;
      RECT 16.140 1.600 17.475 1.605 ;
      RECT 16.140 1.895 16.300 2.790 ;
      RECT 16.990 2.370 17.290 2.670 ;
      RECT 17.315 1.160 17.475 1.600 ;
      RECT 17.800 1.060 18.010 1.350 ;
      RECT 17.825 1.350 17.985 2.790 ;
      RECT 18.265 1.600 18.565 1.900 ;
      RECT 18.845 1.160 19.005 1.600 ;
      RECT 18.845 1.600 19.685 1.760 ;
      RECT 18.845 1.760 19.005 2.580 ;
      RECT 19.865 1.160 20.025 2.580 ;
      RECT 2.795 1.160 2.955 2.580 ;
      RECT 2.980 0.510 3.280 0.810 ;
      RECT 2.980 2.970 3.280 3.270 ;
      RECT 20.050 0.510 20.350 0.810 ;
      RECT 20.050 2.970 20.350 3.270 ;
      RECT 20.350 1.605 20.560 1.895 ;
      RECT 20.375 1.160 20.535 1.605 ;
      RECT 20.375 1.895 20.535 2.580 ;
      RECT 21.080 1.060 21.290 1.350 ;
      RECT 21.105 1.350 21.265 2.580 ;
      RECT 21.290 0.510 21.590 0.810 ;
      RECT 21.290 2.970 21.590 3.270 ;
      RECT 21.615 1.160 21.775 2.790 ;
      RECT 22.820 0.510 23.120 0.810 ;
      RECT 22.820 2.970 23.120 3.270 ;
      RECT 23.145 1.160 23.305 1.600 ;
      RECT 23.145 1.600 24.325 1.760 ;
      RECT 23.145 1.760 23.305 2.790 ;
      RECT 23.995 0.580 24.835 0.740 ;
      RECT 24.165 1.160 24.325 1.600 ;
      RECT 24.165 1.760 24.325 3.040 ;
      RECT 24.165 3.040 25.005 3.200 ;
      RECT 24.650 1.060 24.860 1.350 ;
      RECT 24.675 0.740 24.835 1.060 ;
      RECT 24.675 1.350 24.835 1.600 ;
      RECT 24.675 1.600 26.010 1.760 ;
      RECT 24.675 1.760 24.835 2.790 ;
      RECT 25.525 2.370 25.825 2.670 ;
      RECT 25.850 1.160 26.010 1.600 ;
      RECT 26.845 2.375 27.055 2.665 ;
      RECT 26.870 1.160 27.030 2.375 ;
      RECT 27.865 0.515 28.075 0.805 ;
      RECT 27.890 0.805 28.050 1.600 ;
      RECT 27.890 1.600 28.560 1.760 ;
      RECT 28.075 2.970 28.375 3.270 ;
      RECT 28.400 1.760 28.560 2.790 ;
      RECT 29.250 0.510 29.550 0.810 ;
      RECT 29.395 2.975 29.605 3.265 ;
      RECT 29.420 1.160 29.580 2.975 ;
      RECT 3.280 1.605 3.490 1.895 ;
      RECT 3.305 1.160 3.465 1.605 ;
      RECT 3.305 1.895 3.465 2.580 ;
      RECT 4.010 1.605 4.220 1.895 ;
      RECT 4.035 1.160 4.195 1.605 ;
      RECT 4.035 1.895 4.195 2.580 ;
      RECT 4.220 0.510 4.520 0.810 ;
      RECT 4.220 2.970 4.520 3.270 ;
      RECT 4.545 1.160 4.705 2.790 ;
      RECT 4.885 1.600 5.725 1.760 ;
      RECT 5.540 1.060 5.750 1.350 ;
      RECT 5.565 1.350 5.725 1.600 ;
      RECT 5.565 1.760 5.725 2.790 ;
      RECT 5.750 0.510 6.050 0.810 ;
      RECT 5.750 2.970 6.050 3.270 ;
      RECT 6.075 1.160 6.235 1.600 ;
      RECT 6.075 1.600 7.255 1.760 ;
      RECT 6.075 1.760 6.235 2.790 ;
      RECT 6.925 0.580 7.765 0.740 ;
      RECT 7.095 1.160 7.255 1.600 ;
      RECT 7.095 1.760 7.255 3.040 ;
      RECT 7.095 3.040 7.935 3.200 ;
      RECT 7.580 1.605 8.940 1.760 ;
      RECT 7.580 1.760 7.790 1.895 ;
      RECT 7.605 0.740 7.765 1.600 ;
      RECT 7.605 1.600 8.940 1.605 ;
      RECT 7.605 1.895 7.765 2.790 ;
      RECT 8.455 2.370 8.755 2.670 ;
      RECT 8.780 1.160 8.940 1.600 ;
      RECT 9.265 1.060 9.475 1.350 ;
      RECT 9.290 1.350 9.450 2.790 ;
      RECT 9.730 1.600 10.030 1.900 ;
    LAYER Metal2 ;
      RECT 1.200 1.650 3.530 1.850 ;
      RECT 11.565 0.305 11.765 0.805 ;
      RECT 11.565 2.975 11.765 3.475 ;
      RECT 12.505 1.650 16.365 1.850 ;
      RECT 12.805 0.305 13.005 0.805 ;
      RECT 12.805 2.975 13.005 3.475 ;
      RECT 14.035 1.105 18.050 1.305 ;
      RECT 14.335 0.305 14.535 0.805 ;
      RECT 14.335 2.975 14.535 3.475 ;
      RECT 18.270 1.650 20.600 1.850 ;
      RECT 20.100 0.305 20.300 0.805 ;
      RECT 20.100 2.975 20.300 3.475 ;
      RECT 21.040 1.105 24.900 1.305 ;
      RECT 21.340 0.305 21.540 0.805 ;
      RECT 21.340 2.975 21.540 3.475 ;
      RECT 22.870 0.305 23.070 0.805 ;
      RECT 22.870 2.975 23.070 3.475 ;
      RECT 27.870 0.305 28.070 0.805 ;
      RECT 28.125 2.620 28.325 3.265 ;
      RECT 29.300 0.305 29.500 0.805 ;
      RECT 29.400 2.975 29.600 3.475 ;
      RECT 3.030 0.105 29.500 0.305 ;
      RECT 3.030 0.305 3.230 0.805 ;
      RECT 3.030 2.975 3.230 3.475 ;
      RECT 3.030 3.475 29.600 3.675 ;
      RECT 3.970 1.650 7.830 1.850 ;
      RECT 4.270 0.305 4.470 0.805 ;
      RECT 4.270 2.975 4.470 3.475 ;
      RECT 5.500 1.105 9.515 1.305 ;
      RECT 5.800 0.305 6.000 0.805 ;
      RECT 5.800 2.975 6.000 3.475 ;
      RECT 8.460 2.420 28.325 2.620 ;
      RECT 9.735 1.650 12.065 1.850 ;
  END
END irqsync_sync3s_x2
