MACRO irqsync_sync2s_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irqsync_sync2s_x1 0 0 ;
  SIZE 21.120 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.100 1.600 18.600 1.780 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.845 1.600 13.785 1.760 ;
        RECT 13.335 1.535 13.785 1.600 ;
        RECT 13.335 1.760 13.785 1.825 ;
        RECT 13.525 1.160 13.685 1.535 ;
        RECT 13.525 1.825 13.685 2.790 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT -0.145 1.575 0.345 1.785 ;
        RECT 0.135 1.535 0.345 1.575 ;
        RECT 0.135 1.785 0.345 1.825 ;
        RECT 0.180 1.160 0.340 1.535 ;
        RECT 0.180 1.825 0.340 2.790 ;
    END
  END Q
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.080 1.600 17.580 1.780 ;
    END
  END SET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 21.120 4.000 ;
        RECT 0.690 2.320 0.850 3.560 ;
        RECT 1.710 2.320 1.870 3.560 ;
        RECT 10.245 2.320 10.405 3.560 ;
        RECT 13.015 2.080 13.175 3.560 ;
        RECT 14.545 2.080 14.705 3.560 ;
        RECT 16.075 2.080 16.235 3.560 ;
        RECT 17.250 2.320 17.410 3.560 ;
        RECT 18.270 2.080 18.430 3.560 ;
        RECT 19.800 2.080 19.960 3.560 ;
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
        RECT 0.000 -0.220 21.120 0.220 ;
        RECT 0.690 0.220 0.850 1.420 ;
        RECT 1.710 0.220 1.870 1.420 ;
        RECT 10.245 0.220 10.405 1.420 ;
        RECT 13.015 0.220 13.175 1.420 ;
        RECT 14.545 0.220 14.705 1.420 ;
        RECT 16.075 0.220 16.235 1.420 ;
        RECT 17.250 0.220 17.410 1.420 ;
        RECT 18.270 0.220 18.430 1.420 ;
        RECT 19.290 0.220 19.450 1.420 ;
        RECT 19.800 0.220 19.960 1.420 ;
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
      RECT 11.970 1.060 12.180 1.350 ;
      RECT 11.995 1.350 12.155 2.580 ;
      RECT 12.180 0.510 12.480 0.810 ;
      RECT 12.180 2.970 12.480 3.270 ;
      RECT 12.505 1.160 12.665 2.790 ;
      RECT 13.710 0.510 14.010 0.810 ;
      RECT 13.710 2.970 14.010 3.270 ;
      RECT 14.035 1.160 14.195 1.600 ;
      RECT 14.035 1.600 15.215 1.760 ;
      RECT 14.035 1.760 14.195 2.790 ;
      RECT 14.885 0.580 15.725 0.740 ;
      RECT 15.055 1.160 15.215 1.600 ;
      RECT 15.055 1.760 15.215 3.040 ;
      RECT 15.055 3.040 15.895 3.200 ;
      RECT 15.540 1.060 15.750 1.350 ;
      RECT 15.565 0.740 15.725 1.060 ;
      RECT 15.565 1.350 15.725 1.600 ;
      RECT 15.565 1.600 16.900 1.760 ;
      RECT 15.565 1.760 15.725 2.790 ;
      RECT 16.415 2.370 16.715 2.670 ;
      RECT 16.740 1.160 16.900 1.600 ;
      RECT 17.735 2.375 17.945 2.665 ;
      RECT 17.760 1.160 17.920 2.375 ;
      RECT 18.755 0.515 18.965 0.805 ;
      RECT 18.780 0.805 18.940 1.600 ;
      RECT 18.780 1.600 19.450 1.760 ;
      RECT 18.965 2.970 19.265 3.270 ;
      RECT 19.290 1.760 19.450 2.790 ;
      RECT 2.220 1.160 2.380 2.580 ;
      RECT 2.405 0.510 2.705 0.810 ;
      RECT 2.405 2.970 2.705 3.270 ;
      RECT 2.705 1.605 2.915 1.895 ;
      RECT 2.730 1.160 2.890 1.605 ;
      RECT 2.730 1.895 2.890 2.580 ;
      RECT 20.140 0.510 20.440 0.810 ;
      RECT 20.285 2.975 20.495 3.265 ;
      RECT 20.310 1.160 20.470 2.975 ;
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
      RECT 0.670 1.605 0.870 1.650 ;
      RECT 0.670 1.650 2.910 1.850 ;
      RECT 0.670 1.850 0.870 1.895 ;
      RECT 10.990 0.305 11.190 0.805 ;
      RECT 10.990 2.975 11.190 3.475 ;
      RECT 11.245 1.605 11.445 1.650 ;
      RECT 11.245 1.850 11.445 1.895 ;
      RECT 11.975 1.060 12.175 1.105 ;
      RECT 11.975 1.105 15.745 1.305 ;
      RECT 11.975 1.305 12.175 1.350 ;
      RECT 12.230 0.305 12.430 0.805 ;
      RECT 12.230 2.975 12.430 3.475 ;
      RECT 13.760 0.305 13.960 0.805 ;
      RECT 13.760 2.975 13.960 3.475 ;
      RECT 15.545 1.060 15.745 1.105 ;
      RECT 15.545 1.305 15.745 1.350 ;
      RECT 16.465 2.375 16.665 2.420 ;
      RECT 16.465 2.620 16.665 2.665 ;
      RECT 17.740 2.375 17.940 2.420 ;
      RECT 17.740 2.620 17.940 2.665 ;
      RECT 18.760 0.305 18.960 0.805 ;
      RECT 19.015 2.620 19.215 3.265 ;
      RECT 2.455 0.105 20.390 0.305 ;
      RECT 2.455 0.305 2.655 0.805 ;
      RECT 2.455 2.975 2.655 3.475 ;
      RECT 2.455 3.475 20.490 3.675 ;
      RECT 2.710 1.605 2.910 1.650 ;
      RECT 2.710 1.850 2.910 1.895 ;
      RECT 20.190 0.305 20.390 0.805 ;
      RECT 20.290 2.975 20.490 3.475 ;
      RECT 3.440 1.605 3.640 1.650 ;
      RECT 3.440 1.650 7.210 1.850 ;
      RECT 3.440 1.850 3.640 1.895 ;
      RECT 3.695 0.305 3.895 0.805 ;
      RECT 3.695 2.975 3.895 3.475 ;
      RECT 4.970 1.060 5.170 1.105 ;
      RECT 4.970 1.105 8.895 1.305 ;
      RECT 4.970 1.305 5.170 1.350 ;
      RECT 5.225 0.305 5.425 0.805 ;
      RECT 5.225 2.975 5.425 3.475 ;
      RECT 7.010 1.605 7.210 1.650 ;
      RECT 7.010 1.850 7.210 1.895 ;
      RECT 7.930 2.375 8.130 2.420 ;
      RECT 7.930 2.420 19.215 2.620 ;
      RECT 7.930 2.620 8.130 2.665 ;
      RECT 8.695 1.060 8.895 1.105 ;
      RECT 8.695 1.305 8.895 1.350 ;
      RECT 9.205 1.605 9.405 1.650 ;
      RECT 9.205 1.650 11.445 1.850 ;
      RECT 9.205 1.850 9.405 1.895 ;
  END
END irqsync_sync2s_x1
