MACRO irqsync_sync3r_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irqsync_sync3r_x2 0 0 ;
  SIZE 28.800 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 26.080 1.600 26.580 1.780 ;
        RECT 26.295 1.535 26.505 1.600 ;
        RECT 26.295 1.780 26.505 1.825 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.180 1.600 22.020 1.760 ;
        RECT 21.495 1.535 22.020 1.600 ;
        RECT 21.495 1.760 22.020 1.825 ;
        RECT 21.860 1.160 22.020 1.535 ;
        RECT 21.860 1.825 22.020 2.790 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 1.600 0.850 1.760 ;
        RECT 0.375 1.535 0.850 1.600 ;
        RECT 0.375 1.760 0.850 1.825 ;
        RECT 0.690 1.160 0.850 1.535 ;
        RECT 0.690 1.825 0.850 2.790 ;
    END
  END Q
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 25.060 1.600 25.560 1.780 ;
        RECT 25.095 1.535 25.545 1.600 ;
        RECT 25.095 1.780 25.545 1.825 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 28.800 4.000 ;
        RECT 0.180 2.080 0.340 3.560 ;
        RECT 1.200 2.320 1.360 3.560 ;
        RECT 10.400 2.320 10.560 3.560 ;
        RECT 13.170 2.080 13.330 3.560 ;
        RECT 15.010 2.080 15.170 3.560 ;
        RECT 16.540 2.080 16.700 3.560 ;
        RECT 17.560 2.320 17.720 3.560 ;
        RECT 18.580 2.320 18.740 3.560 ;
        RECT 2.220 2.320 2.380 3.560 ;
        RECT 21.350 2.080 21.510 3.560 ;
        RECT 23.190 2.080 23.350 3.560 ;
        RECT 24.720 2.080 24.880 3.560 ;
        RECT 25.230 2.320 25.390 3.560 ;
        RECT 26.250 2.080 26.410 3.560 ;
        RECT 27.780 2.080 27.940 3.560 ;
        RECT 4.990 2.080 5.150 3.560 ;
        RECT 6.830 2.080 6.990 3.560 ;
        RECT 8.360 2.080 8.520 3.560 ;
        RECT 9.380 2.320 9.540 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 28.800 0.220 ;
        RECT 0.130 1.195 0.390 1.355 ;
        RECT 0.180 0.220 0.340 1.195 ;
        RECT 1.200 0.220 1.360 1.420 ;
        RECT 10.400 0.220 10.560 1.420 ;
        RECT 13.170 0.220 13.330 1.420 ;
        RECT 15.010 0.220 15.170 1.420 ;
        RECT 16.540 0.220 16.700 1.420 ;
        RECT 17.560 0.220 17.720 1.420 ;
        RECT 18.580 0.220 18.740 1.420 ;
        RECT 2.220 0.220 2.380 1.420 ;
        RECT 21.300 1.195 21.560 1.355 ;
        RECT 21.350 0.220 21.510 1.195 ;
        RECT 23.190 0.220 23.350 1.420 ;
        RECT 24.670 1.195 24.930 1.355 ;
        RECT 24.720 0.220 24.880 1.195 ;
        RECT 25.180 1.195 25.440 1.355 ;
        RECT 25.230 0.220 25.390 1.195 ;
        RECT 26.200 1.195 26.460 1.355 ;
        RECT 26.250 0.220 26.410 1.195 ;
        RECT 27.270 0.220 27.430 1.420 ;
        RECT 27.780 0.220 27.940 1.420 ;
        RECT 4.990 0.220 5.150 1.420 ;
        RECT 6.830 0.220 6.990 1.420 ;
        RECT 8.360 0.220 8.520 1.420 ;
        RECT 9.380 0.220 9.540 1.420 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.130 1.600 1.430 1.900 ;
      RECT 1.710 1.160 1.870 1.600 ;
      RECT 1.710 1.600 2.550 1.760 ;
      RECT 1.710 1.760 1.870 2.580 ;
      RECT 10.910 1.160 11.070 2.580 ;
      RECT 11.095 0.510 11.395 0.810 ;
      RECT 11.095 2.970 11.395 3.270 ;
      RECT 11.395 1.605 11.605 1.895 ;
      RECT 11.420 1.160 11.580 1.605 ;
      RECT 11.420 1.895 11.580 2.580 ;
      RECT 12.125 1.605 12.335 1.895 ;
      RECT 12.150 1.160 12.310 1.605 ;
      RECT 12.150 1.895 12.310 2.580 ;
      RECT 12.335 0.510 12.635 0.810 ;
      RECT 12.335 2.970 12.635 3.270 ;
      RECT 12.660 1.160 12.820 2.790 ;
      RECT 13.000 1.600 13.840 1.760 ;
      RECT 13.655 1.060 13.865 1.350 ;
      RECT 13.680 1.350 13.840 1.600 ;
      RECT 13.680 1.760 13.840 2.790 ;
      RECT 13.865 0.510 14.165 0.810 ;
      RECT 13.865 2.970 14.165 3.270 ;
      RECT 14.190 1.160 14.350 1.600 ;
      RECT 14.190 1.600 15.680 1.760 ;
      RECT 14.190 1.760 14.350 2.790 ;
      RECT 14.530 2.370 14.830 2.670 ;
      RECT 15.350 0.580 16.190 0.740 ;
      RECT 15.520 1.160 15.680 1.600 ;
      RECT 15.520 1.760 15.680 3.040 ;
      RECT 15.520 3.040 16.360 3.200 ;
      RECT 16.005 1.605 16.215 1.895 ;
      RECT 16.030 0.740 16.190 1.605 ;
      RECT 16.030 1.895 16.190 2.790 ;
      RECT 17.025 1.060 17.235 1.350 ;
      RECT 17.050 1.350 17.210 2.790 ;
      RECT 17.490 1.600 17.790 1.900 ;
      RECT 18.070 1.160 18.230 1.600 ;
      RECT 18.070 1.600 18.910 1.760 ;
      RECT 18.070 1.760 18.230 2.580 ;
      RECT 19.090 1.160 19.250 2.580 ;
      RECT 19.275 0.510 19.575 0.810 ;
      RECT 19.275 2.970 19.575 3.270 ;
      RECT 19.575 1.605 19.785 1.895 ;
      RECT 19.600 1.160 19.760 1.605 ;
      RECT 19.600 1.895 19.760 2.580 ;
      RECT 2.730 1.160 2.890 2.580 ;
      RECT 2.915 0.510 3.215 0.810 ;
      RECT 2.915 2.970 3.215 3.270 ;
      RECT 20.305 1.060 20.515 1.350 ;
      RECT 20.330 1.350 20.490 2.580 ;
      RECT 20.515 0.510 20.815 0.810 ;
      RECT 20.515 2.970 20.815 3.270 ;
      RECT 20.840 1.160 21.000 2.790 ;
      RECT 22.045 0.510 22.345 0.810 ;
      RECT 22.045 2.970 22.345 3.270 ;
      RECT 22.370 1.160 22.530 1.600 ;
      RECT 22.370 1.600 23.860 1.760 ;
      RECT 22.370 1.760 22.530 2.790 ;
      RECT 22.710 2.370 23.010 2.670 ;
      RECT 23.530 0.580 24.370 0.740 ;
      RECT 23.700 1.160 23.860 1.600 ;
      RECT 23.700 1.760 23.860 3.040 ;
      RECT 23.700 3.040 24.540 3.200 ;
      RECT 24.185 1.060 24.395 1.350 ;
      RECT 24.210 0.740 24.370 1.060 ;
      RECT 24.210 1.350 24.370 2.790 ;
      RECT 25.715 2.375 25.925 2.665 ;
      RECT 25.740 1.160 25.900 2.375 ;
      RECT 26.735 0.515 26.945 0.805 ;
      RECT 26.760 0.805 26.920 1.600 ;
      RECT 26.760 1.600 27.430 1.760 ;
      RECT 26.945 2.970 27.245 3.270 ;
      RECT 27.270 1.760 27.430 2.790 ;
      RECT 28.120 0.510 28.420 0.810 ;
      RECT 28.265 2.975 28.475 3.265 ;
      RECT 28.290 1.160 28.450 2.975 ;
      RECT 3.215 1.605 3.425 1.895 ;
      RECT 3.240 1.160 3.400 1.605 ;
      RECT 3.240 1.895 3.400 2.580 ;
      RECT 3.945 1.605 4.155 1.895 ;
      RECT 3.970 1.160 4.130 1.605 ;
      RECT 3.970 1.895 4.130 2.580 ;
      RECT 4.155 0.510 4.455 0.810 ;
      RECT 4.155 2.970 4.455 3.270 ;
      RECT 4.480 1.160 4.640 2.790 ;
      RECT 4.820 1.600 5.660 1.760 ;
      RECT 5.475 1.060 5.685 1.350 ;
      RECT 5.500 1.350 5.660 1.600 ;
      RECT 5.500 1.760 5.660 2.790 ;
      RECT 5.685 0.510 5.985 0.810 ;
      RECT 5.685 2.970 5.985 3.270 ;
      RECT 6.010 1.160 6.170 1.600 ;
      RECT 6.010 1.600 7.500 1.760 ;
      RECT 6.010 1.760 6.170 2.790 ;
      RECT 6.350 2.370 6.650 2.670 ;
      RECT 7.170 0.580 8.010 0.740 ;
      RECT 7.340 1.160 7.500 1.600 ;
      RECT 7.340 1.760 7.500 3.040 ;
      RECT 7.340 3.040 8.180 3.200 ;
      RECT 7.825 1.605 8.035 1.895 ;
      RECT 7.850 0.740 8.010 1.605 ;
      RECT 7.850 1.895 8.010 2.790 ;
      RECT 8.845 1.060 9.055 1.350 ;
      RECT 8.870 1.350 9.030 2.790 ;
      RECT 9.310 1.600 9.610 1.900 ;
      RECT 9.890 1.160 10.050 1.600 ;
      RECT 9.890 1.600 10.730 1.760 ;
      RECT 9.890 1.760 10.050 2.580 ;
    LAYER Metal2 ;
      RECT 1.135 1.650 3.465 1.850 ;
      RECT 11.145 0.305 11.345 0.805 ;
      RECT 11.145 2.975 11.345 3.475 ;
      RECT 12.085 1.650 16.255 1.850 ;
      RECT 12.385 0.305 12.585 0.805 ;
      RECT 12.385 2.975 12.585 3.475 ;
      RECT 13.615 1.105 17.275 1.305 ;
      RECT 13.915 0.305 14.115 0.805 ;
      RECT 13.915 2.975 14.115 3.475 ;
      RECT 17.495 1.650 19.825 1.850 ;
      RECT 19.325 0.305 19.525 0.805 ;
      RECT 19.325 2.975 19.525 3.475 ;
      RECT 2.965 0.105 28.370 0.305 ;
      RECT 2.965 0.305 3.165 0.805 ;
      RECT 2.965 2.975 3.165 3.475 ;
      RECT 2.965 3.475 28.470 3.675 ;
      RECT 20.265 1.105 24.435 1.305 ;
      RECT 20.565 0.305 20.765 0.805 ;
      RECT 20.565 2.975 20.765 3.475 ;
      RECT 22.095 0.305 22.295 0.805 ;
      RECT 22.095 2.975 22.295 3.475 ;
      RECT 26.740 0.305 26.940 0.805 ;
      RECT 26.995 2.620 27.195 3.265 ;
      RECT 28.170 0.305 28.370 0.805 ;
      RECT 28.270 2.975 28.470 3.475 ;
      RECT 3.905 1.650 8.075 1.850 ;
      RECT 4.205 0.305 4.405 0.805 ;
      RECT 4.205 2.975 4.405 3.475 ;
      RECT 5.435 1.105 9.095 1.305 ;
      RECT 5.735 0.305 5.935 0.805 ;
      RECT 5.735 2.975 5.935 3.475 ;
      RECT 6.355 2.420 27.195 2.620 ;
      RECT 9.315 1.650 11.645 1.850 ;
  END
END irqsync_sync3r_x2
