MACRO irqsync_sync2s_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irqsync_sync2s_x2 0 0 ;
  SIZE 21.600 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.765 1.600 19.265 1.780 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.510 1.600 14.350 1.760 ;
        RECT 14.190 1.160 14.350 1.600 ;
        RECT 14.190 1.760 14.350 2.790 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.600 1.005 1.760 ;
        RECT 0.845 1.160 1.005 1.600 ;
        RECT 0.845 1.760 1.005 2.790 ;
    END
  END Q
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.745 1.600 18.245 1.780 ;
    END
  END SET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 21.600 4.000 ;
        RECT 0.335 2.080 0.495 3.560 ;
        RECT 1.355 2.320 1.515 3.560 ;
        RECT 10.910 2.320 11.070 3.560 ;
        RECT 13.680 2.080 13.840 3.560 ;
        RECT 15.210 2.080 15.370 3.560 ;
        RECT 16.740 2.080 16.900 3.560 ;
        RECT 17.915 2.320 18.075 3.560 ;
        RECT 18.935 2.080 19.095 3.560 ;
        RECT 2.375 2.320 2.535 3.560 ;
        RECT 20.465 2.080 20.625 3.560 ;
        RECT 5.145 2.080 5.305 3.560 ;
        RECT 6.675 2.080 6.835 3.560 ;
        RECT 8.205 2.080 8.365 3.560 ;
        RECT 9.890 2.320 10.050 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 21.600 0.220 ;
        RECT 0.335 0.220 0.495 1.420 ;
        RECT 1.355 0.220 1.515 1.420 ;
        RECT 10.910 0.220 11.070 1.420 ;
        RECT 13.680 0.220 13.840 1.420 ;
        RECT 15.210 0.220 15.370 1.420 ;
        RECT 16.740 0.220 16.900 1.420 ;
        RECT 17.915 0.220 18.075 1.420 ;
        RECT 18.935 0.220 19.095 1.420 ;
        RECT 19.955 0.220 20.115 1.420 ;
        RECT 2.375 0.220 2.535 1.420 ;
        RECT 20.465 0.220 20.625 1.420 ;
        RECT 5.145 0.220 5.305 1.420 ;
        RECT 6.675 0.220 6.835 1.420 ;
        RECT 8.205 0.220 8.365 1.420 ;
        RECT 9.890 0.220 10.050 1.420 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.285 1.600 1.585 1.900 ;
      RECT 1.865 1.160 2.025 1.600 ;
      RECT 1.865 1.600 2.705 1.760 ;
      RECT 1.865 1.760 2.025 2.580 ;
      RECT 10.400 1.160 10.560 1.600 ;
      RECT 10.400 1.600 11.240 1.760 ;
      RECT 10.400 1.760 10.560 2.580 ;
      RECT 11.420 1.160 11.580 2.580 ;
      RECT 11.605 0.510 11.905 0.810 ;
      RECT 11.605 2.970 11.905 3.270 ;
      RECT 11.905 1.605 12.115 1.895 ;
      RECT 11.930 1.160 12.090 1.605 ;
      RECT 11.930 1.895 12.090 2.580 ;
      RECT 12.635 1.060 12.845 1.350 ;
      RECT 12.660 1.350 12.820 2.580 ;
      RECT 12.845 0.510 13.145 0.810 ;
      RECT 12.845 2.970 13.145 3.270 ;
      RECT 13.170 1.160 13.330 2.790 ;
      RECT 14.375 0.510 14.675 0.810 ;
      RECT 14.375 2.970 14.675 3.270 ;
      RECT 14.700 1.160 14.860 1.600 ;
      RECT 14.700 1.600 15.880 1.760 ;
      RECT 14.700 1.760 14.860 2.790 ;
      RECT 15.550 0.580 16.390 0.740 ;
      RECT 15.720 1.160 15.880 1.600 ;
      RECT 15.720 1.760 15.880 3.040 ;
      RECT 15.720 3.040 16.560 3.200 ;
      RECT 16.205 1.060 16.415 1.350 ;
      RECT 16.230 0.740 16.390 1.060 ;
      RECT 16.230 1.350 16.390 1.600 ;
      RECT 16.230 1.600 17.565 1.760 ;
      RECT 16.230 1.760 16.390 2.790 ;
      RECT 17.080 2.370 17.380 2.670 ;
      RECT 17.405 1.160 17.565 1.600 ;
      RECT 18.400 2.375 18.610 2.665 ;
      RECT 18.425 1.160 18.585 2.375 ;
      RECT 19.420 0.515 19.630 0.805 ;
      RECT 19.445 0.805 19.605 1.600 ;
      RECT 19.445 1.600 20.115 1.760 ;
      RECT 19.630 2.970 19.930 3.270 ;
      RECT 19.955 1.760 20.115 2.790 ;
      RECT 2.885 1.160 3.045 2.580 ;
      RECT 20.805 0.510 21.105 0.810 ;
      RECT 20.950 2.975 21.160 3.265 ;
      RECT 20.975 1.160 21.135 2.975 ;
      RECT 3.070 0.510 3.370 0.810 ;
      RECT 3.070 2.970 3.370 3.270 ;
      RECT 3.370 1.605 3.580 1.895 ;
      RECT 3.395 1.160 3.555 1.605 ;
      RECT 3.395 1.895 3.555 2.580 ;
      RECT 4.100 1.605 4.310 1.895 ;
      RECT 4.125 1.160 4.285 1.605 ;
      RECT 4.125 1.895 4.285 2.580 ;
      RECT 4.310 0.510 4.610 0.810 ;
      RECT 4.310 2.970 4.610 3.270 ;
      RECT 4.635 1.160 4.795 2.790 ;
      RECT 4.975 1.600 5.815 1.760 ;
      RECT 5.630 1.060 5.840 1.350 ;
      RECT 5.655 1.350 5.815 1.600 ;
      RECT 5.655 1.760 5.815 2.790 ;
      RECT 5.840 0.510 6.140 0.810 ;
      RECT 5.840 2.970 6.140 3.270 ;
      RECT 6.165 1.160 6.325 1.600 ;
      RECT 6.165 1.600 7.345 1.760 ;
      RECT 6.165 1.760 6.325 2.790 ;
      RECT 7.015 0.580 7.855 0.740 ;
      RECT 7.185 1.160 7.345 1.600 ;
      RECT 7.185 1.760 7.345 3.040 ;
      RECT 7.185 3.040 8.025 3.200 ;
      RECT 7.670 1.605 9.030 1.760 ;
      RECT 7.670 1.760 7.880 1.895 ;
      RECT 7.695 0.740 7.855 1.600 ;
      RECT 7.695 1.600 9.030 1.605 ;
      RECT 7.695 1.895 7.855 2.790 ;
      RECT 8.545 2.370 8.845 2.670 ;
      RECT 8.870 1.160 9.030 1.600 ;
      RECT 9.355 1.060 9.565 1.350 ;
      RECT 9.380 1.350 9.540 2.790 ;
      RECT 9.820 1.600 10.120 1.900 ;
    LAYER Metal2 ;
      RECT 1.335 1.605 1.535 1.650 ;
      RECT 1.335 1.650 3.575 1.850 ;
      RECT 1.335 1.850 1.535 1.895 ;
      RECT 11.655 0.305 11.855 0.805 ;
      RECT 11.655 2.975 11.855 3.475 ;
      RECT 11.910 1.605 12.110 1.650 ;
      RECT 11.910 1.850 12.110 1.895 ;
      RECT 12.640 1.060 12.840 1.105 ;
      RECT 12.640 1.105 16.410 1.305 ;
      RECT 12.640 1.305 12.840 1.350 ;
      RECT 12.895 0.305 13.095 0.805 ;
      RECT 12.895 2.975 13.095 3.475 ;
      RECT 14.425 0.305 14.625 0.805 ;
      RECT 14.425 2.975 14.625 3.475 ;
      RECT 16.210 1.060 16.410 1.105 ;
      RECT 16.210 1.305 16.410 1.350 ;
      RECT 17.130 2.375 17.330 2.420 ;
      RECT 17.130 2.620 17.330 2.665 ;
      RECT 18.405 2.375 18.605 2.420 ;
      RECT 18.405 2.620 18.605 2.665 ;
      RECT 19.425 0.305 19.625 0.805 ;
      RECT 19.680 2.620 19.880 3.265 ;
      RECT 20.855 0.305 21.055 0.805 ;
      RECT 20.955 2.975 21.155 3.475 ;
      RECT 3.120 0.105 21.055 0.305 ;
      RECT 3.120 0.305 3.320 0.805 ;
      RECT 3.120 2.975 3.320 3.475 ;
      RECT 3.120 3.475 21.155 3.675 ;
      RECT 3.375 1.605 3.575 1.650 ;
      RECT 3.375 1.850 3.575 1.895 ;
      RECT 4.105 1.605 4.305 1.650 ;
      RECT 4.105 1.650 7.875 1.850 ;
      RECT 4.105 1.850 4.305 1.895 ;
      RECT 4.360 0.305 4.560 0.805 ;
      RECT 4.360 2.975 4.560 3.475 ;
      RECT 5.635 1.060 5.835 1.105 ;
      RECT 5.635 1.105 9.560 1.305 ;
      RECT 5.635 1.305 5.835 1.350 ;
      RECT 5.890 0.305 6.090 0.805 ;
      RECT 5.890 2.975 6.090 3.475 ;
      RECT 7.675 1.605 7.875 1.650 ;
      RECT 7.675 1.850 7.875 1.895 ;
      RECT 8.595 2.375 8.795 2.420 ;
      RECT 8.595 2.420 19.880 2.620 ;
      RECT 8.595 2.620 8.795 2.665 ;
      RECT 9.360 1.060 9.560 1.105 ;
      RECT 9.360 1.305 9.560 1.350 ;
      RECT 9.870 1.605 10.070 1.650 ;
      RECT 9.870 1.650 12.110 1.850 ;
      RECT 9.870 1.850 10.070 1.895 ;
  END
END irqsync_sync2s_x2
