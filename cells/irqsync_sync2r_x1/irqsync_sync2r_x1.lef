MACRO irqsync_sync2r_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irqsync_sync2r_x1 0 0 ;
  SIZE 27.360 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 24.580 1.600 25.080 1.780 ;
        RECT 24.615 1.535 25.065 1.600 ;
        RECT 24.615 1.780 25.065 1.825 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 21.500 1.600 22.020 1.775 ;
        RECT 21.735 1.535 21.945 1.600 ;
        RECT 21.735 1.775 21.945 1.825 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.535 0.345 1.825 ;
        RECT 0.180 0.740 0.340 1.535 ;
        RECT 0.180 1.825 0.340 2.840 ;
    END
  END Q
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 22.540 1.600 23.040 1.780 ;
        RECT 22.695 1.535 22.905 1.600 ;
        RECT 22.695 1.780 22.905 1.825 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 27.360 4.000 ;
        RECT 0.690 2.110 0.850 3.560 ;
        RECT 11.180 2.110 11.340 3.560 ;
        RECT 13.250 2.110 13.410 3.560 ;
        RECT 15.860 2.280 16.020 3.560 ;
        RECT 17.390 2.380 17.550 3.560 ;
        RECT 2.760 2.110 2.920 3.560 ;
        RECT 21.670 2.380 21.830 3.560 ;
        RECT 22.710 2.320 22.870 3.560 ;
        RECT 24.750 2.080 24.910 3.560 ;
        RECT 25.770 2.080 25.930 3.560 ;
        RECT 5.370 2.320 5.530 3.560 ;
        RECT 6.900 2.320 7.060 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 27.360 0.220 ;
        RECT 0.690 0.220 0.850 1.420 ;
        RECT 10.160 0.220 10.320 1.420 ;
        RECT 11.180 0.220 11.340 1.420 ;
        RECT 13.250 0.220 13.410 1.420 ;
        RECT 15.860 0.220 16.020 1.420 ;
        RECT 17.390 0.220 17.550 1.420 ;
        RECT 19.120 0.220 19.280 1.420 ;
        RECT 2.760 0.220 2.920 1.420 ;
        RECT 20.650 0.220 20.810 1.420 ;
        RECT 21.620 1.195 21.880 1.355 ;
        RECT 21.670 0.220 21.830 1.195 ;
        RECT 22.660 1.195 22.920 1.355 ;
        RECT 22.710 0.220 22.870 1.195 ;
        RECT 23.730 0.220 23.890 1.420 ;
        RECT 24.700 1.195 24.960 1.355 ;
        RECT 24.750 0.220 24.910 1.195 ;
        RECT 25.770 0.220 25.930 1.420 ;
        RECT 26.790 0.220 26.950 1.420 ;
        RECT 5.370 0.220 5.530 1.420 ;
        RECT 6.900 0.220 7.060 1.420 ;
        RECT 8.630 0.220 8.790 1.420 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.030 3.020 1.870 3.180 ;
      RECT 1.200 0.600 2.550 0.760 ;
      RECT 1.200 0.760 1.360 2.370 ;
      RECT 1.710 1.160 1.870 1.600 ;
      RECT 1.710 1.600 4.000 1.760 ;
      RECT 1.710 1.760 1.870 3.020 ;
      RECT 10.670 1.160 10.830 3.020 ;
      RECT 11.520 3.020 12.360 3.180 ;
      RECT 11.690 0.600 13.040 0.760 ;
      RECT 11.690 0.760 11.850 2.370 ;
      RECT 12.200 1.160 12.360 1.600 ;
      RECT 12.200 1.600 14.490 1.760 ;
      RECT 12.200 1.760 12.360 3.020 ;
      RECT 13.995 3.020 15.510 3.180 ;
      RECT 14.330 1.160 14.490 1.600 ;
      RECT 14.330 1.760 14.490 2.370 ;
      RECT 14.535 0.600 15.510 0.760 ;
      RECT 14.840 1.160 15.000 1.600 ;
      RECT 14.840 1.600 16.530 1.760 ;
      RECT 14.840 1.760 15.000 2.460 ;
      RECT 15.350 0.760 15.510 1.420 ;
      RECT 15.350 2.280 15.510 3.020 ;
      RECT 16.200 0.600 17.040 0.760 ;
      RECT 16.370 1.160 16.530 1.600 ;
      RECT 16.370 1.760 16.530 3.020 ;
      RECT 16.370 3.020 17.210 3.180 ;
      RECT 16.880 0.760 17.040 1.600 ;
      RECT 16.880 1.600 19.790 1.760 ;
      RECT 16.880 1.760 17.040 2.640 ;
      RECT 17.730 0.550 17.890 0.600 ;
      RECT 17.730 0.600 18.260 0.760 ;
      RECT 17.730 0.760 17.890 0.810 ;
      RECT 18.100 0.760 18.260 1.420 ;
      RECT 18.815 3.020 21.320 3.180 ;
      RECT 19.630 1.160 19.790 1.600 ;
      RECT 21.160 1.160 21.320 3.020 ;
      RECT 22.200 0.600 22.500 0.810 ;
      RECT 22.200 0.810 22.360 2.640 ;
      RECT 22.340 0.550 22.500 0.600 ;
      RECT 23.220 0.450 23.520 0.660 ;
      RECT 23.220 0.660 23.380 2.580 ;
      RECT 23.360 0.400 23.520 0.450 ;
      RECT 23.590 3.120 23.890 3.330 ;
      RECT 23.590 3.330 23.750 3.380 ;
      RECT 23.730 1.600 24.400 1.760 ;
      RECT 23.730 1.760 23.890 3.120 ;
      RECT 24.240 1.160 24.400 1.600 ;
      RECT 25.260 1.160 25.420 1.600 ;
      RECT 25.260 1.600 26.950 1.760 ;
      RECT 25.260 1.760 25.420 3.120 ;
      RECT 25.260 3.120 25.560 3.330 ;
      RECT 25.400 3.330 25.560 3.380 ;
      RECT 26.280 1.160 26.440 1.600 ;
      RECT 26.790 1.760 26.950 2.740 ;
      RECT 3.505 3.020 5.020 3.180 ;
      RECT 3.840 1.160 4.000 1.600 ;
      RECT 3.840 1.760 4.000 2.370 ;
      RECT 4.045 0.600 5.020 0.760 ;
      RECT 4.350 1.160 4.510 1.600 ;
      RECT 4.350 1.600 6.040 1.760 ;
      RECT 4.350 1.760 4.510 2.790 ;
      RECT 4.860 0.760 5.020 1.420 ;
      RECT 4.860 2.080 5.020 3.020 ;
      RECT 5.710 0.600 6.550 0.760 ;
      RECT 5.880 1.160 6.040 1.600 ;
      RECT 5.880 1.760 6.040 3.020 ;
      RECT 5.880 3.020 6.720 3.180 ;
      RECT 6.390 0.760 6.550 1.600 ;
      RECT 6.390 1.600 9.300 1.760 ;
      RECT 6.390 1.760 6.550 2.580 ;
      RECT 7.240 0.550 7.400 0.600 ;
      RECT 7.240 0.600 7.770 0.760 ;
      RECT 7.240 0.760 7.400 0.810 ;
      RECT 7.610 0.760 7.770 1.420 ;
      RECT 8.325 3.020 10.830 3.180 ;
      RECT 9.140 1.160 9.300 1.600 ;
  END
END irqsync_sync2r_x1
