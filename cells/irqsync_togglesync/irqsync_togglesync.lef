MACRO irqsync_togglesync
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irqsync_togglesync 0 0 ;
  SIZE 32.640 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 29.870 1.600 30.370 1.780 ;
        RECT 29.895 1.535 30.345 1.600 ;
        RECT 29.895 1.780 30.345 1.825 ;
    END
  END CLK
  PIN P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.850 1.785 ;
        RECT 0.615 1.535 0.850 1.575 ;
        RECT 0.615 1.785 0.850 1.825 ;
        RECT 0.690 1.160 0.850 1.535 ;
        RECT 0.690 1.825 0.850 2.790 ;
    END
  END P
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 28.695 1.535 29.145 1.600 ;
        RECT 28.695 1.600 29.350 1.780 ;
        RECT 28.695 1.780 29.145 1.825 ;
    END
  END RESET_B
  PIN T
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 24.970 1.600 25.810 1.760 ;
        RECT 25.095 1.535 25.810 1.600 ;
        RECT 25.095 1.760 25.810 1.825 ;
        RECT 25.650 1.160 25.810 1.535 ;
        RECT 25.650 1.825 25.810 2.790 ;
    END
  END T
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 32.640 4.000 ;
        RECT 0.180 2.080 0.340 3.560 ;
        RECT 1.710 2.320 1.870 3.560 ;
        RECT 10.620 2.080 10.780 3.560 ;
        RECT 12.150 2.080 12.310 3.560 ;
        RECT 13.170 2.320 13.330 3.560 ;
        RECT 14.190 2.320 14.350 3.560 ;
        RECT 16.960 2.080 17.120 3.560 ;
        RECT 18.800 2.080 18.960 3.560 ;
        RECT 20.330 2.080 20.490 3.560 ;
        RECT 21.350 2.320 21.510 3.560 ;
        RECT 22.370 2.320 22.530 3.560 ;
        RECT 25.140 2.080 25.300 3.560 ;
        RECT 26.980 2.080 27.140 3.560 ;
        RECT 28.510 2.080 28.670 3.560 ;
        RECT 29.020 2.320 29.180 3.560 ;
        RECT 30.040 2.080 30.200 3.560 ;
        RECT 31.570 2.080 31.730 3.560 ;
        RECT 4.990 2.320 5.150 3.560 ;
        RECT 6.010 2.320 6.170 3.560 ;
        RECT 8.780 2.080 8.940 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 32.640 0.220 ;
        RECT 0.130 1.195 0.390 1.355 ;
        RECT 0.180 0.220 0.340 1.195 ;
        RECT 1.710 0.220 1.870 1.420 ;
        RECT 10.620 0.220 10.780 1.420 ;
        RECT 12.150 0.220 12.310 1.420 ;
        RECT 13.170 0.220 13.330 1.420 ;
        RECT 14.190 0.220 14.350 1.420 ;
        RECT 16.960 0.220 17.120 1.420 ;
        RECT 18.800 0.220 18.960 1.420 ;
        RECT 20.330 0.220 20.490 1.420 ;
        RECT 21.350 0.220 21.510 1.420 ;
        RECT 22.370 0.220 22.530 1.420 ;
        RECT 25.090 1.195 25.350 1.355 ;
        RECT 25.140 0.220 25.300 1.195 ;
        RECT 26.980 0.220 27.140 1.420 ;
        RECT 28.460 1.195 28.720 1.355 ;
        RECT 28.510 0.220 28.670 1.195 ;
        RECT 28.970 1.195 29.230 1.355 ;
        RECT 29.020 0.220 29.180 1.195 ;
        RECT 29.990 1.195 30.250 1.355 ;
        RECT 30.040 0.220 30.200 1.195 ;
        RECT 31.060 0.220 31.220 1.420 ;
        RECT 31.570 0.220 31.730 1.420 ;
        RECT 4.990 0.220 5.150 1.420 ;
        RECT 6.010 0.220 6.170 1.420 ;
        RECT 8.780 0.220 8.940 1.420 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.520 2.970 0.820 3.270 ;
      RECT 1.175 1.605 1.385 1.895 ;
      RECT 1.200 1.160 1.360 1.605 ;
      RECT 1.200 1.895 1.360 2.580 ;
      RECT 1.230 0.510 1.530 0.810 ;
      RECT 10.140 2.370 10.440 2.670 ;
      RECT 10.960 0.580 11.800 0.740 ;
      RECT 11.130 1.160 11.290 1.600 ;
      RECT 11.130 1.760 11.290 3.040 ;
      RECT 11.130 3.040 11.970 3.200 ;
      RECT 11.615 1.605 11.825 1.895 ;
      RECT 11.640 0.740 11.800 1.605 ;
      RECT 11.640 1.895 11.800 2.790 ;
      RECT 12.635 1.060 12.845 1.350 ;
      RECT 12.660 1.350 12.820 2.790 ;
      RECT 13.100 1.600 13.400 1.900 ;
      RECT 13.680 1.160 13.840 1.600 ;
      RECT 13.680 1.600 14.520 1.760 ;
      RECT 13.680 1.760 13.840 2.580 ;
      RECT 14.700 1.160 14.860 2.580 ;
      RECT 14.885 0.510 15.185 0.810 ;
      RECT 14.885 2.970 15.185 3.270 ;
      RECT 15.185 1.605 15.395 1.895 ;
      RECT 15.210 1.160 15.370 1.605 ;
      RECT 15.210 1.895 15.370 2.580 ;
      RECT 15.915 1.605 16.125 1.895 ;
      RECT 15.940 1.160 16.100 1.605 ;
      RECT 15.940 1.895 16.100 2.580 ;
      RECT 16.125 0.510 16.425 0.810 ;
      RECT 16.125 2.970 16.425 3.270 ;
      RECT 16.450 1.160 16.610 2.790 ;
      RECT 16.790 1.600 17.630 1.760 ;
      RECT 17.445 1.060 17.655 1.350 ;
      RECT 17.470 1.350 17.630 1.600 ;
      RECT 17.470 1.760 17.630 2.790 ;
      RECT 17.655 0.510 17.955 0.810 ;
      RECT 17.655 2.970 17.955 3.270 ;
      RECT 17.980 1.160 18.140 1.600 ;
      RECT 17.980 1.600 19.470 1.760 ;
      RECT 17.980 1.760 18.140 2.790 ;
      RECT 18.320 2.370 18.620 2.670 ;
      RECT 19.140 0.580 19.980 0.740 ;
      RECT 19.310 1.160 19.470 1.600 ;
      RECT 19.310 1.760 19.470 3.040 ;
      RECT 19.310 3.040 20.150 3.200 ;
      RECT 19.795 1.605 20.005 1.895 ;
      RECT 19.820 0.740 19.980 1.605 ;
      RECT 19.820 1.895 19.980 2.790 ;
      RECT 2.050 0.580 4.640 0.740 ;
      RECT 2.220 1.160 2.380 3.040 ;
      RECT 2.220 3.040 3.925 3.200 ;
      RECT 2.705 1.605 2.915 1.895 ;
      RECT 2.730 1.160 2.890 1.605 ;
      RECT 2.730 1.895 2.890 2.580 ;
      RECT 20.815 1.060 21.025 1.350 ;
      RECT 20.840 1.350 21.000 2.790 ;
      RECT 21.280 1.600 21.580 1.900 ;
      RECT 21.860 1.160 22.020 1.600 ;
      RECT 21.860 1.600 22.700 1.760 ;
      RECT 21.860 1.760 22.020 2.580 ;
      RECT 22.880 1.160 23.040 2.580 ;
      RECT 23.065 0.510 23.365 0.810 ;
      RECT 23.065 2.970 23.365 3.270 ;
      RECT 23.365 1.605 23.575 1.895 ;
      RECT 23.390 1.160 23.550 1.605 ;
      RECT 23.390 1.895 23.550 2.580 ;
      RECT 24.095 1.060 24.305 1.350 ;
      RECT 24.120 1.350 24.280 2.580 ;
      RECT 24.305 0.510 24.605 0.810 ;
      RECT 24.305 2.970 24.605 3.270 ;
      RECT 24.630 1.160 24.790 2.790 ;
      RECT 25.835 0.510 26.135 0.810 ;
      RECT 25.835 2.970 26.135 3.270 ;
      RECT 26.160 1.160 26.320 1.600 ;
      RECT 26.160 1.600 27.650 1.760 ;
      RECT 26.160 1.760 26.320 2.790 ;
      RECT 26.500 2.370 26.800 2.670 ;
      RECT 27.320 0.580 28.160 0.740 ;
      RECT 27.490 1.160 27.650 1.600 ;
      RECT 27.490 1.760 27.650 3.040 ;
      RECT 27.490 3.040 28.330 3.200 ;
      RECT 27.975 1.060 28.185 1.350 ;
      RECT 28.000 0.740 28.160 1.060 ;
      RECT 28.000 1.350 28.160 2.790 ;
      RECT 29.505 2.375 29.715 2.665 ;
      RECT 29.530 1.160 29.690 2.375 ;
      RECT 3.435 2.375 3.645 2.665 ;
      RECT 3.460 1.160 3.620 2.375 ;
      RECT 3.945 1.060 4.155 1.350 ;
      RECT 3.970 1.350 4.130 2.580 ;
      RECT 30.525 0.515 30.735 0.805 ;
      RECT 30.550 0.805 30.710 1.600 ;
      RECT 30.550 1.600 31.220 1.760 ;
      RECT 30.735 2.970 31.035 3.270 ;
      RECT 31.060 1.760 31.220 2.790 ;
      RECT 31.910 0.510 32.210 0.810 ;
      RECT 32.055 2.975 32.265 3.265 ;
      RECT 32.080 1.160 32.240 2.975 ;
      RECT 4.480 0.740 4.640 2.790 ;
      RECT 4.920 1.600 5.220 1.900 ;
      RECT 5.500 1.160 5.660 1.600 ;
      RECT 5.500 1.600 6.340 1.760 ;
      RECT 5.500 1.760 5.660 2.580 ;
      RECT 6.520 1.160 6.680 2.580 ;
      RECT 6.705 0.510 7.005 0.810 ;
      RECT 6.705 2.970 7.005 3.270 ;
      RECT 7.005 1.605 7.215 1.895 ;
      RECT 7.030 1.160 7.190 1.605 ;
      RECT 7.030 1.895 7.190 2.580 ;
      RECT 7.735 1.605 7.945 1.895 ;
      RECT 7.760 1.160 7.920 1.605 ;
      RECT 7.760 1.895 7.920 2.580 ;
      RECT 7.945 0.510 8.245 0.810 ;
      RECT 7.945 2.970 8.245 3.270 ;
      RECT 8.270 1.160 8.430 2.790 ;
      RECT 8.610 1.600 9.450 1.760 ;
      RECT 9.265 1.060 9.475 1.350 ;
      RECT 9.290 1.350 9.450 1.600 ;
      RECT 9.290 1.760 9.450 2.790 ;
      RECT 9.475 0.510 9.775 0.810 ;
      RECT 9.475 2.970 9.775 3.270 ;
      RECT 9.800 1.160 9.960 1.600 ;
      RECT 9.800 1.600 11.290 1.760 ;
      RECT 9.800 1.760 9.960 2.790 ;
    LAYER Metal2 ;
      RECT 0.570 2.420 3.685 2.620 ;
      RECT 0.570 2.620 0.770 3.265 ;
      RECT 1.135 1.650 2.955 1.850 ;
      RECT 1.280 0.515 1.480 1.105 ;
      RECT 1.280 1.105 12.885 1.305 ;
      RECT 10.145 2.420 30.985 2.620 ;
      RECT 13.105 1.650 15.435 1.850 ;
      RECT 14.935 0.305 15.135 0.805 ;
      RECT 14.935 2.975 15.135 3.475 ;
      RECT 15.875 1.650 20.045 1.850 ;
      RECT 16.175 0.305 16.375 0.805 ;
      RECT 16.175 2.975 16.375 3.475 ;
      RECT 17.405 1.105 21.065 1.305 ;
      RECT 17.705 0.305 17.905 0.805 ;
      RECT 17.705 2.975 17.905 3.475 ;
      RECT 21.285 1.650 23.615 1.850 ;
      RECT 23.115 0.305 23.315 0.805 ;
      RECT 23.115 2.975 23.315 3.475 ;
      RECT 24.055 1.105 28.225 1.305 ;
      RECT 24.355 0.305 24.555 0.805 ;
      RECT 24.355 2.975 24.555 3.475 ;
      RECT 25.885 0.305 26.085 0.805 ;
      RECT 25.885 2.975 26.085 3.475 ;
      RECT 30.530 0.305 30.730 0.805 ;
      RECT 30.785 2.620 30.985 3.265 ;
      RECT 31.960 0.305 32.160 0.805 ;
      RECT 32.060 2.975 32.260 3.475 ;
      RECT 4.925 1.650 7.255 1.850 ;
      RECT 6.755 0.105 32.160 0.305 ;
      RECT 6.755 0.305 6.955 0.805 ;
      RECT 6.755 2.975 6.955 3.475 ;
      RECT 6.755 3.475 32.260 3.675 ;
      RECT 7.695 1.650 11.865 1.850 ;
      RECT 7.995 0.305 8.195 0.805 ;
      RECT 7.995 2.975 8.195 3.475 ;
      RECT 9.525 0.305 9.725 0.805 ;
      RECT 9.525 2.975 9.725 3.475 ;
  END
END irqsync_togglesync
