MACRO irqsync_sync2r_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irqsync_sync2r_x1 0 0 ;
  SIZE 28.800 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 26.245 1.600 26.745 1.780 ;
        RECT 26.295 1.535 26.745 1.600 ;
        RECT 26.295 1.780 26.745 1.825 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 23.050 1.600 23.570 1.775 ;
        RECT 23.175 1.535 23.385 1.600 ;
        RECT 23.175 1.775 23.385 1.825 ;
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
        RECT 24.090 1.600 24.590 1.780 ;
        RECT 24.135 1.535 24.585 1.600 ;
        RECT 24.135 1.780 24.585 1.825 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 28.800 4.000 ;
        RECT 0.690 2.110 0.850 3.560 ;
        RECT 11.180 2.380 11.340 3.560 ;
        RECT 12.730 2.110 12.890 3.560 ;
        RECT 14.800 2.110 14.960 3.560 ;
        RECT 17.410 2.320 17.570 3.560 ;
        RECT 18.940 2.320 19.100 3.560 ;
        RECT 2.760 2.110 2.920 3.560 ;
        RECT 23.220 2.380 23.380 3.560 ;
        RECT 24.260 2.320 24.420 3.560 ;
        RECT 26.415 2.080 26.575 3.560 ;
        RECT 27.435 2.080 27.595 3.560 ;
        RECT 5.370 2.320 5.530 3.560 ;
        RECT 6.900 2.320 7.060 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 28.800 0.220 ;
        RECT 0.690 0.220 0.850 1.420 ;
        RECT 10.160 0.220 10.320 1.420 ;
        RECT 11.180 0.220 11.340 1.420 ;
        RECT 12.730 0.220 12.890 1.420 ;
        RECT 14.800 0.220 14.960 1.420 ;
        RECT 17.410 0.220 17.570 1.420 ;
        RECT 18.940 0.220 19.100 1.420 ;
        RECT 2.760 0.220 2.920 1.420 ;
        RECT 20.670 0.220 20.830 1.420 ;
        RECT 22.200 0.220 22.360 1.420 ;
        RECT 23.170 1.195 23.430 1.355 ;
        RECT 23.220 0.220 23.380 1.195 ;
        RECT 24.210 1.195 24.470 1.355 ;
        RECT 24.260 0.220 24.420 1.195 ;
        RECT 25.395 0.220 25.555 1.420 ;
        RECT 26.365 1.195 26.625 1.355 ;
        RECT 26.415 0.220 26.575 1.195 ;
        RECT 27.435 0.220 27.595 1.420 ;
        RECT 28.455 0.220 28.615 1.420 ;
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
      RECT 11.540 3.020 12.380 3.180 ;
      RECT 11.710 0.600 12.010 0.810 ;
      RECT 11.710 0.810 11.870 2.640 ;
      RECT 11.850 0.550 12.010 0.600 ;
      RECT 12.220 0.740 12.380 3.020 ;
      RECT 13.070 3.020 13.910 3.180 ;
      RECT 13.240 0.600 14.590 0.760 ;
      RECT 13.240 0.760 13.400 2.370 ;
      RECT 13.750 1.160 13.910 1.600 ;
      RECT 13.750 1.600 16.040 1.760 ;
      RECT 13.750 1.760 13.910 3.020 ;
      RECT 15.545 3.020 17.060 3.180 ;
      RECT 15.880 1.160 16.040 1.600 ;
      RECT 15.880 1.760 16.040 2.370 ;
      RECT 16.085 0.600 17.060 0.760 ;
      RECT 16.390 1.160 16.550 1.600 ;
      RECT 16.390 1.600 18.080 1.760 ;
      RECT 16.390 1.760 16.550 2.790 ;
      RECT 16.900 0.760 17.060 1.420 ;
      RECT 16.900 2.080 17.060 3.020 ;
      RECT 17.750 0.600 18.590 0.760 ;
      RECT 17.920 1.160 18.080 1.600 ;
      RECT 17.920 1.760 18.080 3.020 ;
      RECT 17.920 3.020 18.760 3.180 ;
      RECT 18.430 0.760 18.590 1.600 ;
      RECT 18.430 1.600 21.340 1.760 ;
      RECT 18.430 1.760 18.590 2.580 ;
      RECT 19.280 0.550 19.440 0.600 ;
      RECT 19.280 0.600 19.810 0.760 ;
      RECT 19.280 0.760 19.440 0.810 ;
      RECT 19.650 0.760 19.810 1.420 ;
      RECT 20.365 3.020 22.870 3.180 ;
      RECT 21.180 1.160 21.340 1.600 ;
      RECT 22.710 1.160 22.870 3.020 ;
      RECT 23.750 0.600 24.050 0.810 ;
      RECT 23.750 0.810 23.910 2.640 ;
      RECT 23.890 0.550 24.050 0.600 ;
      RECT 24.770 0.450 25.070 0.660 ;
      RECT 24.770 0.660 24.930 2.580 ;
      RECT 24.910 0.400 25.070 0.450 ;
      RECT 25.255 3.120 25.555 3.330 ;
      RECT 25.255 3.330 25.415 3.380 ;
      RECT 25.395 1.600 26.065 1.760 ;
      RECT 25.395 1.760 25.555 3.120 ;
      RECT 25.905 1.160 26.065 1.600 ;
      RECT 26.925 1.160 27.085 1.600 ;
      RECT 26.925 1.600 28.615 1.760 ;
      RECT 26.925 1.760 27.085 3.120 ;
      RECT 26.925 3.120 27.225 3.330 ;
      RECT 27.065 3.330 27.225 3.380 ;
      RECT 27.945 1.160 28.105 1.600 ;
      RECT 28.455 1.760 28.615 2.740 ;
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
