# irqsync: merged by irqsync.views.merge from cells/*/*.lef
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO irqsync_dff_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irqsync_dff_x1 0 0 ;
  SIZE 10.560 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 8.650 1.600 8.910 1.760 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 6.540 1.600 7.330 1.760 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.210 1.600 0.370 1.760 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 10.560 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 10.560 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.210 1.160 0.370 1.600 ;
      RECT 0.210 1.760 0.370 2.790 ;
      RECT 0.650 1.600 0.950 1.900 ;
      RECT 0.720 0.220 0.880 1.420 ;
      RECT 0.720 2.320 0.880 3.560 ;
      RECT 1.230 1.160 1.390 1.600 ;
      RECT 1.230 1.600 2.070 1.760 ;
      RECT 1.230 1.760 1.390 2.580 ;
      RECT 1.740 0.220 1.900 1.420 ;
      RECT 1.740 2.320 1.900 3.560 ;
      RECT 10.085 2.975 10.295 3.265 ;
      RECT 10.110 1.160 10.270 2.975 ;
      RECT 2.250 1.160 2.410 2.580 ;
      RECT 2.435 0.510 2.735 0.810 ;
      RECT 2.435 2.970 2.735 3.270 ;
      RECT 2.735 1.605 2.945 1.895 ;
      RECT 2.760 1.160 2.920 1.605 ;
      RECT 2.760 1.895 2.920 2.580 ;
      RECT 3.100 0.510 3.400 0.810 ;
      RECT 3.425 1.160 3.585 1.600 ;
      RECT 3.425 1.600 4.660 1.605 ;
      RECT 3.425 1.605 4.685 1.760 ;
      RECT 3.425 1.760 3.585 2.580 ;
      RECT 3.510 2.970 3.810 3.270 ;
      RECT 3.990 0.220 4.150 1.420 ;
      RECT 3.990 2.080 4.150 3.560 ;
      RECT 4.330 3.040 5.170 3.200 ;
      RECT 4.475 1.760 4.685 1.895 ;
      RECT 4.500 0.580 5.340 0.740 ;
      RECT 4.500 0.740 4.660 1.600 ;
      RECT 4.500 1.895 4.660 2.790 ;
      RECT 5.010 1.160 5.170 1.600 ;
      RECT 5.010 1.600 6.190 1.760 ;
      RECT 5.010 1.760 5.170 3.040 ;
      RECT 5.520 0.220 5.680 1.420 ;
      RECT 5.520 2.080 5.680 3.560 ;
      RECT 6.030 1.160 6.190 1.600 ;
      RECT 6.030 1.760 6.190 2.790 ;
      RECT 6.215 0.510 6.515 0.810 ;
      RECT 6.215 2.970 6.515 3.270 ;
      RECT 6.540 1.160 6.700 1.600 ;
      RECT 6.540 1.760 6.700 2.790 ;
      RECT 7.050 0.220 7.210 1.420 ;
      RECT 7.050 2.080 7.210 3.560 ;
      RECT 7.330 1.600 7.380 1.760 ;
      RECT 7.560 1.160 7.720 2.790 ;
      RECT 7.745 0.510 8.045 0.810 ;
      RECT 7.745 2.970 8.045 3.270 ;
      RECT 8.045 1.605 8.255 1.895 ;
      RECT 8.070 1.160 8.230 1.605 ;
      RECT 8.070 1.895 8.230 2.790 ;
      RECT 8.470 1.600 8.650 1.760 ;
      RECT 8.470 1.760 8.910 1.805 ;
      RECT 8.580 0.220 8.740 1.420 ;
      RECT 8.580 2.320 8.740 3.560 ;
      RECT 9.065 0.515 9.275 0.805 ;
      RECT 9.090 0.805 9.250 2.580 ;
      RECT 9.600 0.220 9.760 1.420 ;
      RECT 9.600 2.320 9.760 3.560 ;
      RECT 9.940 0.510 10.240 0.810 ;
    LAYER Metal2 ;
      RECT 0.700 1.605 0.900 1.650 ;
      RECT 0.700 1.650 2.940 1.850 ;
      RECT 0.700 1.850 0.900 1.895 ;
      RECT 10.090 2.975 10.290 3.475 ;
      RECT 2.485 0.105 10.190 0.305 ;
      RECT 2.485 0.305 2.685 0.805 ;
      RECT 2.485 2.975 2.685 3.475 ;
      RECT 2.485 3.475 10.290 3.675 ;
      RECT 2.740 1.605 2.940 1.650 ;
      RECT 2.740 1.850 2.940 1.895 ;
      RECT 3.150 0.515 3.350 3.475 ;
      RECT 3.560 0.305 3.760 3.265 ;
      RECT 4.480 1.605 4.680 1.650 ;
      RECT 4.480 1.650 8.250 1.850 ;
      RECT 4.480 1.850 4.680 1.895 ;
      RECT 6.265 0.305 6.465 0.805 ;
      RECT 6.265 2.975 6.465 3.475 ;
      RECT 7.795 0.305 7.995 0.805 ;
      RECT 7.795 2.975 7.995 3.475 ;
      RECT 8.050 1.605 8.250 1.650 ;
      RECT 8.050 1.850 8.250 1.895 ;
      RECT 9.070 0.305 9.270 0.805 ;
      RECT 9.990 0.305 10.190 0.805 ;
  END
END irqsync_dff_x1

MACRO irqsync_fill_1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN irqsync_fill_1 0 0 ;
  SIZE 0.480 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 0.480 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.480 0.220 ;
    END
  END VSS
END irqsync_fill_1

MACRO irqsync_fill_2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN irqsync_fill_2 0 0 ;
  SIZE 0.960 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 0.960 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
    END
  END VSS
END irqsync_fill_2

MACRO irqsync_fill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN irqsync_fill_4 0 0 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
END irqsync_fill_4

MACRO irqsync_fill_8
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN irqsync_fill_8 0 0 ;
  SIZE 3.840 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.840 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
    END
  END VSS
END irqsync_fill_8

MACRO irqsync_tap
  CLASS CORE WELLTAP ;
  ORIGIN 0 0 ;
  FOREIGN irqsync_tap 0 0 ;
  SIZE 0.960 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 0.960 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 0.960 0.220 ;
    END
  END VSS
END irqsync_tap

MACRO irqsync_tiehi
  CLASS CORE TIEHIGH ;
  ORIGIN 0 0 ;
  FOREIGN irqsync_tiehi 0 0 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN L_HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.690 2.080 0.850 2.680 ;
    END
  END L_HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.180 0.220 0.340 1.420 ;
      RECT 0.180 2.080 0.340 3.560 ;
      RECT 0.385 1.670 0.850 1.830 ;
      RECT 0.690 0.820 0.850 1.670 ;
  END
END irqsync_tiehi

MACRO irqsync_tielo
  CLASS CORE TIELOW ;
  ORIGIN 0 0 ;
  FOREIGN irqsync_tielo 0 0 ;
  SIZE 1.440 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN L_LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.690 0.820 0.850 1.420 ;
    END
  END L_LO
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.180 0.220 0.340 1.420 ;
      RECT 0.180 2.080 0.340 3.560 ;
      RECT 0.385 1.670 0.850 1.830 ;
      RECT 0.690 1.830 0.850 2.680 ;
  END
END irqsync_tielo

END LIBRARY
