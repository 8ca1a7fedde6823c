MACRO irqsync_rstsync2_l
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irqsync_rstsync2_l 0 0 ;
  SIZE 21.120 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.565 1.600 19.065 1.780 ;
        RECT 18.615 1.535 19.065 1.600 ;
        RECT 18.615 1.780 19.065 1.825 ;
    END
  END CLK
  PIN RST_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.390 1.600 18.045 1.760 ;
        RECT 17.415 1.535 17.865 1.600 ;
        RECT 17.415 1.760 17.865 1.825 ;
    END
  END RST_B
  PIN RST_SYNC_B
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.535 0.345 1.825 ;
        RECT 0.180 1.160 0.340 1.535 ;
        RECT 0.180 1.825 0.340 2.790 ;
    END
  END RST_SYNC_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 21.120 4.000 ;
        RECT 0.690 2.320 0.850 3.560 ;
        RECT 1.710 2.320 1.870 3.560 ;
        RECT 12.660 2.080 12.820 3.560 ;
        RECT 14.500 2.080 14.660 3.560 ;
        RECT 16.030 2.080 16.190 3.560 ;
        RECT 17.050 2.080 17.210 3.560 ;
        RECT 17.560 2.320 17.720 3.560 ;
        RECT 18.735 2.080 18.895 3.560 ;
        RECT 20.265 2.080 20.425 3.560 ;
        RECT 4.480 2.080 4.640 3.560 ;
        RECT 6.320 2.080 6.480 3.560 ;
        RECT 7.850 2.080 8.010 3.560 ;
        RECT 8.870 2.320 9.030 3.560 ;
        RECT 9.890 2.320 10.050 3.560 ;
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
        RECT 12.660 0.220 12.820 1.420 ;
        RECT 14.500 0.220 14.660 1.420 ;
        RECT 16.030 0.220 16.190 1.420 ;
        RECT 17.000 1.195 17.260 1.355 ;
        RECT 17.050 0.220 17.210 1.195 ;
        RECT 17.510 1.195 17.770 1.355 ;
        RECT 17.560 0.220 17.720 1.195 ;
        RECT 18.685 1.195 18.945 1.355 ;
        RECT 18.735 0.220 18.895 1.195 ;
        RECT 19.755 0.220 19.915 1.420 ;
        RECT 20.265 0.220 20.425 1.420 ;
        RECT 4.480 0.220 4.640 1.420 ;
        RECT 6.320 0.220 6.480 1.420 ;
        RECT 7.850 0.220 8.010 1.420 ;
        RECT 8.870 0.220 9.030 1.420 ;
        RECT 9.890 0.220 10.050 1.420 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.620 1.600 0.920 1.900 ;
      RECT 1.200 1.160 1.360 1.600 ;
      RECT 1.200 1.600 2.040 1.760 ;
      RECT 1.200 1.760 1.360 2.580 ;
      RECT 10.400 1.160 10.560 2.580 ;
      RECT 10.585 0.510 10.885 0.810 ;
      RECT 10.585 2.970 10.885 3.270 ;
      RECT 10.885 1.605 11.095 1.895 ;
      RECT 10.910 1.160 11.070 1.605 ;
      RECT 10.910 1.895 11.070 2.580 ;
      RECT 11.615 1.060 11.825 1.350 ;
      RECT 11.640 1.350 11.800 2.580 ;
      RECT 11.825 0.510 12.125 0.810 ;
      RECT 11.825 2.970 12.125 3.270 ;
      RECT 12.150 1.160 12.310 2.790 ;
      RECT 12.490 1.600 13.330 1.605 ;
      RECT 12.490 1.605 13.355 1.760 ;
      RECT 13.145 1.760 13.355 1.895 ;
      RECT 13.170 1.160 13.330 1.600 ;
      RECT 13.170 1.895 13.330 2.790 ;
      RECT 13.355 0.510 13.655 0.810 ;
      RECT 13.355 2.970 13.655 3.270 ;
      RECT 13.680 1.160 13.840 1.600 ;
      RECT 13.680 1.600 15.170 1.760 ;
      RECT 13.680 1.760 13.840 2.790 ;
      RECT 14.020 2.370 14.320 2.670 ;
      RECT 14.840 0.580 15.680 0.740 ;
      RECT 15.010 1.160 15.170 1.600 ;
      RECT 15.010 1.760 15.170 3.040 ;
      RECT 15.010 3.040 15.850 3.200 ;
      RECT 15.495 1.060 15.705 1.350 ;
      RECT 15.520 0.740 15.680 1.060 ;
      RECT 15.520 1.350 15.680 2.790 ;
      RECT 16.515 1.605 16.725 1.895 ;
      RECT 16.540 0.580 16.870 0.740 ;
      RECT 16.540 0.740 16.700 1.420 ;
      RECT 16.540 1.895 16.700 2.790 ;
      RECT 18.200 2.375 18.410 2.665 ;
      RECT 18.225 1.160 18.385 2.375 ;
      RECT 19.220 0.515 19.430 0.805 ;
      RECT 19.245 0.805 19.405 1.600 ;
      RECT 19.245 1.600 19.915 1.760 ;
      RECT 19.430 2.970 19.730 3.270 ;
      RECT 19.755 1.760 19.915 2.790 ;
      RECT 2.220 1.160 2.380 2.580 ;
      RECT 2.405 0.510 2.705 0.810 ;
      RECT 2.405 2.970 2.705 3.270 ;
      RECT 2.705 1.605 2.915 1.895 ;
      RECT 2.730 1.160 2.890 1.605 ;
      RECT 2.730 1.895 2.890 2.580 ;
      RECT 20.605 0.510 20.905 0.810 ;
      RECT 20.750 2.975 20.960 3.265 ;
      RECT 20.775 1.160 20.935 2.975 ;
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
      RECT 5.500 1.600 6.990 1.760 ;
      RECT 5.500 1.760 5.660 2.790 ;
      RECT 5.840 2.370 6.140 2.670 ;
      RECT 6.660 0.580 7.500 0.740 ;
      RECT 6.830 1.160 6.990 1.600 ;
      RECT 6.830 1.760 6.990 3.040 ;
      RECT 6.830 3.040 7.670 3.200 ;
      RECT 7.315 1.605 7.525 1.895 ;
      RECT 7.340 0.740 7.500 1.605 ;
      RECT 7.340 1.895 7.500 2.790 ;
      RECT 8.335 1.060 8.545 1.350 ;
      RECT 8.360 1.350 8.520 2.790 ;
      RECT 8.800 1.600 9.100 1.900 ;
      RECT 9.380 1.160 9.540 1.600 ;
      RECT 9.380 1.600 10.220 1.760 ;
      RECT 9.380 1.760 9.540 2.580 ;
    LAYER Metal2 ;
      RECT 0.625 1.650 2.955 1.850 ;
      RECT 10.635 0.305 10.835 0.805 ;
      RECT 10.635 2.975 10.835 3.475 ;
      RECT 11.575 1.105 15.745 1.305 ;
      RECT 11.875 0.305 12.075 0.805 ;
      RECT 11.875 2.975 12.075 3.475 ;
      RECT 13.105 1.650 16.765 1.850 ;
      RECT 13.405 0.305 13.605 0.805 ;
      RECT 13.405 2.975 13.605 3.475 ;
      RECT 19.225 0.305 19.425 0.805 ;
      RECT 19.480 2.620 19.680 3.265 ;
      RECT 2.455 0.105 20.855 0.305 ;
      RECT 2.455 0.305 2.655 0.805 ;
      RECT 2.455 2.975 2.655 3.475 ;
      RECT 2.455 3.475 20.955 3.675 ;
      RECT 20.655 0.305 20.855 0.805 ;
      RECT 20.755 2.975 20.955 3.475 ;
      RECT 3.395 1.650 7.565 1.850 ;
      RECT 3.695 0.305 3.895 0.805 ;
      RECT 3.695 2.975 3.895 3.475 ;
      RECT 4.925 1.105 8.585 1.305 ;
      RECT 5.225 0.305 5.425 0.805 ;
      RECT 5.225 2.975 5.425 3.475 ;
      RECT 5.845 2.420 19.680 2.620 ;
      RECT 8.805 1.650 11.135 1.850 ;
  END
END irqsync_rstsync2_l
