MACRO irqsync_dff_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irqsync_dff_x1 0 0 ;
  SIZE 12.480 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.375 1.535 0.825 1.600 ;
        RECT 0.375 1.600 0.850 1.825 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.345 1.600 11.865 1.775 ;
        RECT 11.415 1.535 11.865 1.600 ;
        RECT 11.415 1.775 11.865 1.825 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.535 1.535 2.745 1.825 ;
        RECT 2.560 0.740 2.720 1.535 ;
        RECT 2.560 1.825 2.720 2.840 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 12.480 4.000 ;
        RECT 0.520 2.080 0.680 3.560 ;
        RECT 1.540 2.080 1.700 3.560 ;
        RECT 11.515 2.380 11.675 3.560 ;
        RECT 3.070 2.110 3.230 3.560 ;
        RECT 5.140 2.110 5.300 3.560 ;
        RECT 7.750 2.320 7.910 3.560 ;
        RECT 9.280 2.320 9.440 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 12.480 0.220 ;
        RECT 0.470 1.195 0.730 1.355 ;
        RECT 0.520 0.220 0.680 1.195 ;
        RECT 1.540 0.220 1.700 1.420 ;
        RECT 11.465 1.195 11.725 1.355 ;
        RECT 11.515 0.220 11.675 1.195 ;
        RECT 3.070 0.220 3.230 1.420 ;
        RECT 5.140 0.220 5.300 1.420 ;
        RECT 7.750 0.220 7.910 1.420 ;
        RECT 9.280 0.220 9.440 1.420 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.030 0.560 1.190 1.600 ;
      RECT 1.030 1.600 1.870 1.760 ;
      RECT 1.030 1.760 1.190 3.120 ;
      RECT 1.030 3.120 1.330 3.330 ;
      RECT 1.170 3.330 1.330 3.380 ;
      RECT 10.330 0.740 10.490 1.600 ;
      RECT 10.865 0.550 11.025 0.600 ;
      RECT 10.865 0.600 11.165 0.810 ;
      RECT 11.005 0.810 11.165 3.020 ;
      RECT 12.045 0.450 12.345 0.660 ;
      RECT 12.045 0.660 12.205 2.840 ;
      RECT 12.185 0.400 12.345 0.450 ;
      RECT 2.050 0.450 2.350 0.660 ;
      RECT 2.050 0.660 2.210 2.940 ;
      RECT 2.190 0.400 2.350 0.450 ;
      RECT 3.580 0.600 4.900 0.760 ;
      RECT 3.580 0.760 3.740 2.370 ;
      RECT 4.090 1.600 6.350 1.760 ;
      RECT 4.090 1.760 4.250 3.230 ;
      RECT 4.740 0.550 4.900 0.600 ;
      RECT 4.740 0.760 4.900 0.810 ;
      RECT 6.190 1.160 6.350 1.600 ;
      RECT 6.190 1.760 6.350 2.790 ;
      RECT 6.700 1.160 6.860 1.600 ;
      RECT 6.700 1.600 8.420 1.760 ;
      RECT 6.700 1.760 6.860 2.790 ;
      RECT 8.090 0.600 8.930 0.760 ;
      RECT 8.260 1.160 8.420 1.600 ;
      RECT 8.260 1.760 8.420 3.020 ;
      RECT 8.260 3.020 9.100 3.180 ;
      RECT 8.770 0.760 8.930 1.600 ;
      RECT 8.770 1.600 10.490 1.760 ;
      RECT 8.770 1.760 8.930 2.580 ;
      RECT 9.680 2.970 9.840 3.020 ;
      RECT 9.680 3.020 11.165 3.180 ;
      RECT 9.680 3.180 9.840 3.230 ;
  END
END irqsync_dff_x1
