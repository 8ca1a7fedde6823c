MACRO irqsync_dff_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irqsync_dff_x2 0 0 ;
  SIZE 12.960 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.120 1.600 0.520 1.825 ;
        RECT 0.135 1.535 0.345 1.600 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.360 1.600 11.880 1.775 ;
        RECT 11.415 1.535 11.865 1.600 ;
        RECT 11.415 1.775 11.865 1.825 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.230 1.600 2.900 1.760 ;
        RECT 2.295 1.535 2.900 1.600 ;
        RECT 2.295 1.760 2.900 1.825 ;
        RECT 2.740 0.740 2.900 1.535 ;
        RECT 2.740 1.825 2.900 2.840 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 12.960 4.000 ;
        RECT 0.190 2.080 0.350 3.560 ;
        RECT 1.210 2.080 1.370 3.560 ;
        RECT 11.530 2.380 11.690 3.560 ;
        RECT 2.230 2.080 2.390 3.560 ;
        RECT 3.250 2.110 3.410 3.560 ;
        RECT 5.320 2.110 5.480 3.560 ;
        RECT 7.930 2.320 8.090 3.560 ;
        RECT 9.460 2.320 9.620 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 12.960 0.220 ;
        RECT 0.140 1.195 0.400 1.355 ;
        RECT 0.190 0.220 0.350 1.195 ;
        RECT 1.210 0.220 1.370 1.420 ;
        RECT 11.480 1.195 11.740 1.355 ;
        RECT 11.530 0.220 11.690 1.195 ;
        RECT 2.180 1.195 2.440 1.355 ;
        RECT 2.230 0.220 2.390 1.195 ;
        RECT 3.250 0.220 3.410 1.420 ;
        RECT 5.320 0.220 5.480 1.420 ;
        RECT 7.930 0.220 8.090 1.420 ;
        RECT 9.460 0.220 9.620 1.420 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.700 0.560 0.860 1.600 ;
      RECT 0.700 1.600 1.540 1.760 ;
      RECT 0.700 1.760 0.860 3.120 ;
      RECT 0.700 3.120 1.000 3.330 ;
      RECT 0.840 3.330 1.000 3.380 ;
      RECT 1.720 0.450 2.020 0.660 ;
      RECT 1.720 0.660 1.880 2.940 ;
      RECT 1.860 0.400 2.020 0.450 ;
      RECT 10.510 0.740 10.670 1.600 ;
      RECT 10.880 0.550 11.040 0.600 ;
      RECT 10.880 0.600 11.180 0.810 ;
      RECT 11.020 0.810 11.180 3.020 ;
      RECT 12.060 0.450 12.360 0.660 ;
      RECT 12.060 0.660 12.220 2.840 ;
      RECT 12.200 0.400 12.360 0.450 ;
      RECT 3.760 0.600 5.080 0.760 ;
      RECT 3.760 0.760 3.920 2.370 ;
      RECT 4.270 1.600 6.530 1.760 ;
      RECT 4.270 1.760 4.430 3.230 ;
      RECT 4.920 0.550 5.080 0.600 ;
      RECT 4.920 0.760 5.080 0.810 ;
      RECT 6.370 1.160 6.530 1.600 ;
      RECT 6.370 1.760 6.530 2.790 ;
      RECT 6.880 1.160 7.040 1.600 ;
      RECT 6.880 1.600 8.600 1.760 ;
      RECT 6.880 1.760 7.040 2.790 ;
      RECT 8.270 0.600 9.110 0.760 ;
      RECT 8.440 1.160 8.600 1.600 ;
      RECT 8.440 1.760 8.600 3.020 ;
      RECT 8.440 3.020 9.280 3.180 ;
      RECT 8.950 0.760 9.110 1.600 ;
      RECT 8.950 1.600 10.670 1.760 ;
      RECT 8.950 1.760 9.110 2.580 ;
      RECT 9.860 2.970 10.020 3.020 ;
      RECT 9.860 3.020 11.180 3.180 ;
      RECT 9.860 3.180 10.020 3.230 ;
  END
END irqsync_dff_x2
