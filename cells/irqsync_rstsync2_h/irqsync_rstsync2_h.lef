MACRO irqsync_rstsync2_h
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irqsync_rstsync2_h 0 0 ;
  SIZE 21.120 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.130 1.600 18.630 1.780 ;
        RECT 18.135 1.535 18.585 1.600 ;
        RECT 18.135 1.780 18.585 1.825 ;
    END
  END CLK
  PIN RST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 18.640 2.440 19.065 2.655 ;
        RECT 18.740 2.370 19.040 2.440 ;
        RECT 18.740 2.655 19.040 2.670 ;
        RECT 18.855 1.955 19.065 2.245 ;
        RECT 18.855 2.245 19.040 2.370 ;
    END
  END RST
  PIN RST_SYNC
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.535 0.370 1.825 ;
        RECT 0.210 1.160 0.370 1.535 ;
        RECT 0.210 1.825 0.370 2.790 ;
    END
  END RST_SYNC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 21.120 4.000 ;
        RECT 0.720 2.320 0.880 3.560 ;
        RECT 1.740 2.320 1.900 3.560 ;
        RECT 10.275 2.320 10.435 3.560 ;
        RECT 13.045 2.080 13.205 3.560 ;
        RECT 14.575 2.080 14.735 3.560 ;
        RECT 16.105 2.080 16.265 3.560 ;
        RECT 17.790 2.320 17.950 3.560 ;
        RECT 18.300 2.080 18.460 3.560 ;
        RECT 19.830 2.080 19.990 3.560 ;
        RECT 4.510 2.080 4.670 3.560 ;
        RECT 6.040 2.080 6.200 3.560 ;
        RECT 7.570 2.080 7.730 3.560 ;
        RECT 9.255 2.320 9.415 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 21.120 0.220 ;
        RECT 0.720 0.220 0.880 1.420 ;
        RECT 1.740 0.220 1.900 1.420 ;
        RECT 10.275 0.220 10.435 1.420 ;
        RECT 13.045 0.220 13.205 1.420 ;
        RECT 14.575 0.220 14.735 1.420 ;
        RECT 16.105 0.220 16.265 1.420 ;
        RECT 17.740 1.195 18.000 1.355 ;
        RECT 17.790 0.220 17.950 1.195 ;
        RECT 18.250 1.195 18.510 1.355 ;
        RECT 18.300 0.220 18.460 1.195 ;
        RECT 19.320 0.220 19.480 1.420 ;
        RECT 19.830 0.220 19.990 1.420 ;
        RECT 4.510 0.220 4.670 1.420 ;
        RECT 6.040 0.220 6.200 1.420 ;
        RECT 7.570 0.220 7.730 1.420 ;
        RECT 9.255 0.220 9.415 1.420 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.650 1.600 0.950 1.900 ;
      RECT 1.230 1.160 1.390 1.600 ;
      RECT 1.230 1.600 2.070 1.760 ;
      RECT 1.230 1.760 1.390 2.580 ;
      RECT 10.785 1.160 10.945 2.580 ;
      RECT 10.970 0.510 11.270 0.810 ;
      RECT 10.970 2.970 11.270 3.270 ;
      RECT 11.270 1.605 11.480 1.895 ;
      RECT 11.295 1.160 11.455 1.605 ;
      RECT 11.295 1.895 11.455 2.580 ;
      RECT 12.000 1.060 12.210 1.350 ;
      RECT 12.025 1.350 12.185 2.580 ;
      RECT 12.210 0.510 12.510 0.810 ;
      RECT 12.210 2.970 12.510 3.270 ;
      RECT 12.535 1.160 12.695 2.790 ;
      RECT 12.875 1.600 13.740 1.760 ;
      RECT 13.530 1.535 13.740 1.600 ;
      RECT 13.530 1.760 13.740 1.825 ;
      RECT 13.555 1.160 13.715 1.535 ;
      RECT 13.555 1.825 13.715 2.790 ;
      RECT 13.740 0.510 14.040 0.810 ;
      RECT 13.740 2.970 14.040 3.270 ;
      RECT 14.065 1.160 14.225 1.600 ;
      RECT 14.065 1.600 15.245 1.760 ;
      RECT 14.065 1.760 14.225 2.790 ;
      RECT 14.915 0.580 15.755 0.740 ;
      RECT 15.085 1.160 15.245 1.600 ;
      RECT 15.085 1.760 15.245 3.040 ;
      RECT 15.085 3.040 15.925 3.200 ;
      RECT 15.570 1.060 15.780 1.350 ;
      RECT 15.595 0.740 15.755 1.060 ;
      RECT 15.595 1.350 15.755 1.600 ;
      RECT 15.595 1.600 16.930 1.760 ;
      RECT 15.595 1.760 15.755 2.790 ;
      RECT 16.445 2.370 16.745 2.670 ;
      RECT 16.770 1.160 16.930 1.600 ;
      RECT 17.255 1.535 17.465 1.825 ;
      RECT 17.280 1.160 17.440 1.535 ;
      RECT 17.280 2.320 17.440 3.040 ;
      RECT 17.280 3.040 17.610 3.200 ;
      RECT 18.785 0.515 18.995 0.805 ;
      RECT 18.810 0.805 18.970 1.600 ;
      RECT 18.810 1.600 19.480 1.760 ;
      RECT 19.265 2.970 19.565 3.270 ;
      RECT 19.320 1.760 19.480 2.790 ;
      RECT 2.250 1.160 2.410 2.580 ;
      RECT 2.435 0.510 2.735 0.810 ;
      RECT 2.435 2.970 2.735 3.270 ;
      RECT 2.735 1.605 2.945 1.895 ;
      RECT 2.760 1.160 2.920 1.605 ;
      RECT 2.760 1.895 2.920 2.580 ;
      RECT 20.170 0.510 20.470 0.810 ;
      RECT 20.315 2.975 20.525 3.265 ;
      RECT 20.340 1.160 20.500 2.975 ;
      RECT 3.465 1.605 3.675 1.895 ;
      RECT 3.490 1.160 3.650 1.605 ;
      RECT 3.490 1.895 3.650 2.580 ;
      RECT 3.675 0.510 3.975 0.810 ;
      RECT 3.675 2.970 3.975 3.270 ;
      RECT 4.000 1.160 4.160 2.790 ;
      RECT 4.340 1.600 5.180 1.760 ;
      RECT 4.995 1.060 5.205 1.350 ;
      RECT 5.020 1.350 5.180 1.600 ;
      RECT 5.020 1.760 5.180 2.790 ;
      RECT 5.205 0.510 5.505 0.810 ;
      RECT 5.205 2.970 5.505 3.270 ;
      RECT 5.530 1.160 5.690 1.600 ;
      RECT 5.530 1.600 6.710 1.760 ;
      RECT 5.530 1.760 5.690 2.790 ;
      RECT 6.380 0.580 7.220 0.740 ;
      RECT 6.550 1.160 6.710 1.600 ;
      RECT 6.550 1.760 6.710 3.040 ;
      RECT 6.550 3.040 7.390 3.200 ;
      RECT 7.035 1.605 8.395 1.760 ;
      RECT 7.035 1.760 7.245 1.895 ;
      RECT 7.060 0.740 7.220 1.600 ;
      RECT 7.060 1.600 8.395 1.605 ;
      RECT 7.060 1.895 7.220 2.790 ;
      RECT 7.910 2.370 8.210 2.670 ;
      RECT 8.235 1.160 8.395 1.600 ;
      RECT 8.720 1.060 8.930 1.350 ;
      RECT 8.745 1.350 8.905 2.790 ;
      RECT 9.185 1.600 9.485 1.900 ;
      RECT 9.765 1.160 9.925 1.600 ;
      RECT 9.765 1.600 10.605 1.760 ;
      RECT 9.765 1.760 9.925 2.580 ;
    LAYER Metal2 ;
      RECT 0.655 1.650 2.985 1.850 ;
      RECT 11.020 0.305 11.220 0.805 ;
      RECT 11.020 2.975 11.220 3.475 ;
      RECT 11.960 1.105 15.820 1.305 ;
      RECT 12.260 0.305 12.460 0.805 ;
      RECT 12.260 2.975 12.460 3.475 ;
      RECT 13.490 1.580 17.505 1.780 ;
      RECT 13.790 0.305 13.990 0.805 ;
      RECT 13.790 2.975 13.990 3.475 ;
      RECT 18.790 0.305 18.990 0.805 ;
      RECT 19.315 2.620 19.515 3.265 ;
      RECT 2.485 0.105 20.420 0.305 ;
      RECT 2.485 0.305 2.685 0.805 ;
      RECT 2.485 2.975 2.685 3.475 ;
      RECT 2.485 3.475 20.520 3.675 ;
      RECT 20.220 0.305 20.420 0.805 ;
      RECT 20.320 2.975 20.520 3.475 ;
      RECT 3.425 1.650 7.285 1.850 ;
      RECT 3.725 0.305 3.925 0.805 ;
      RECT 3.725 2.975 3.925 3.475 ;
      RECT 4.955 1.105 8.970 1.305 ;
      RECT 5.255 0.305 5.455 0.805 ;
      RECT 5.255 2.975 5.455 3.475 ;
      RECT 7.915 2.420 19.515 2.620 ;
      RECT 9.190 1.650 11.520 1.850 ;
  END
END irqsync_rstsync2_h
