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
        RECT 18.145 1.600 18.645 1.780 ;
        RECT 18.375 1.535 18.585 1.600 ;
        RECT 18.375 1.780 18.585 1.825 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 12.890 1.600 13.730 1.760 ;
        RECT 13.095 1.535 13.730 1.600 ;
        RECT 13.095 1.760 13.730 1.825 ;
        RECT 13.570 1.160 13.730 1.535 ;
        RECT 13.570 1.825 13.730 2.790 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.135 1.535 0.385 1.825 ;
        RECT 0.225 1.160 0.385 1.535 ;
        RECT 0.225 1.825 0.385 2.790 ;
    END
  END Q
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.125 1.600 17.625 1.780 ;
        RECT 17.175 1.535 17.625 1.600 ;
        RECT 17.175 1.780 17.625 1.825 ;
    END
  END SET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 21.120 4.000 ;
        RECT 0.735 2.320 0.895 3.560 ;
        RECT 1.755 2.320 1.915 3.560 ;
        RECT 10.290 2.320 10.450 3.560 ;
        RECT 13.060 2.080 13.220 3.560 ;
        RECT 14.590 2.080 14.750 3.560 ;
        RECT 16.120 2.080 16.280 3.560 ;
        RECT 17.295 2.320 17.455 3.560 ;
        RECT 18.315 2.080 18.475 3.560 ;
        RECT 19.845 2.080 20.005 3.560 ;
        RECT 4.525 2.080 4.685 3.560 ;
        RECT 6.055 2.080 6.215 3.560 ;
        RECT 7.585 2.080 7.745 3.560 ;
        RECT 9.270 2.320 9.430 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 21.120 0.220 ;
        RECT 0.735 0.220 0.895 1.420 ;
        RECT 1.755 0.220 1.915 1.420 ;
        RECT 10.290 0.220 10.450 1.420 ;
        RECT 13.010 1.195 13.270 1.355 ;
        RECT 13.060 0.220 13.220 1.195 ;
        RECT 14.590 0.220 14.750 1.420 ;
        RECT 16.120 0.220 16.280 1.420 ;
        RECT 17.245 1.195 17.505 1.355 ;
        RECT 17.295 0.220 17.455 1.195 ;
        RECT 18.265 1.195 18.525 1.355 ;
        RECT 18.315 0.220 18.475 1.195 ;
        RECT 19.335 0.220 19.495 1.420 ;
        RECT 19.845 0.220 20.005 1.420 ;
        RECT 4.525 0.220 4.685 1.420 ;
        RECT 6.055 0.220 6.215 1.420 ;
        RECT 7.585 0.220 7.745 1.420 ;
        RECT 9.270 0.220 9.430 1.420 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.665 1.600 0.965 1.900 ;
      RECT 1.245 1.160 1.405 1.600 ;
      RECT 1.245 1.600 2.085 1.760 ;
      RECT 1.245 1.760 1.405 2.580 ;
      RECT 10.800 1.160 10.960 2.580 ;
      RECT 10.985 0.510 11.285 0.810 ;
      RECT 10.985 2.970 11.285 3.270 ;
      RECT 11.285 1.605 11.495 1.895 ;
      RECT 11.310 1.160 11.470 1.605 ;
      RECT 11.310 1.895 11.470 2.580 ;
      RECT 12.015 1.060 12.225 1.350 ;
      RECT 12.040 1.350 12.200 2.580 ;
      RECT 12.225 0.510 12.525 0.810 ;
      RECT 12.225 2.970 12.525 3.270 ;
      RECT 12.550 1.160 12.710 2.790 ;
      RECT 13.755 0.510 14.055 0.810 ;
      RECT 13.755 2.970 14.055 3.270 ;
      RECT 14.080 1.160 14.240 1.600 ;
      RECT 14.080 1.600 15.260 1.760 ;
      RECT 14.080 1.760 14.240 2.790 ;
      RECT 14.930 0.580 15.770 0.740 ;
      RECT 15.100 1.160 15.260 1.600 ;
      RECT 15.100 1.760 15.260 3.040 ;
      RECT 15.100 3.040 15.940 3.200 ;
      RECT 15.585 1.060 15.795 1.350 ;
      RECT 15.610 0.740 15.770 1.060 ;
      RECT 15.610 1.350 15.770 1.600 ;
      RECT 15.610 1.600 16.945 1.760 ;
      RECT 15.610 1.760 15.770 2.790 ;
      RECT 16.460 2.370 16.760 2.670 ;
      RECT 16.785 1.160 16.945 1.600 ;
      RECT 17.780 2.375 17.990 2.665 ;
      RECT 17.805 1.160 17.965 2.375 ;
      RECT 18.800 0.515 19.010 0.805 ;
      RECT 18.825 0.805 18.985 1.600 ;
      RECT 18.825 1.600 19.495 1.760 ;
      RECT 19.010 2.970 19.310 3.270 ;
      RECT 19.335 1.760 19.495 2.790 ;
      RECT 2.265 1.160 2.425 2.580 ;
      RECT 2.450 0.510 2.750 0.810 ;
      RECT 2.450 2.970 2.750 3.270 ;
      RECT 2.750 1.605 2.960 1.895 ;
      RECT 2.775 1.160 2.935 1.605 ;
      RECT 2.775 1.895 2.935 2.580 ;
      RECT 20.185 0.510 20.485 0.810 ;
      RECT 20.330 2.975 20.540 3.265 ;
      RECT 20.355 1.160 20.515 2.975 ;
      RECT 3.480 1.605 3.690 1.895 ;
      RECT 3.505 1.160 3.665 1.605 ;
      RECT 3.505 1.895 3.665 2.580 ;
      RECT 3.690 0.510 3.990 0.810 ;
      RECT 3.690 2.970 3.990 3.270 ;
      RECT 4.015 1.160 4.175 2.790 ;
      RECT 4.355 1.600 5.195 1.760 ;
      RECT 5.010 1.060 5.220 1.350 ;
      RECT 5.035 1.350 5.195 1.600 ;
      RECT 5.035 1.760 5.195 2.790 ;
      RECT 5.220 0.510 5.520 0.810 ;
      RECT 5.220 2.970 5.520 3.270 ;
      RECT 5.545 1.160 5.705 1.600 ;
      RECT 5.545 1.600 6.725 1.760 ;
      RECT 5.545 1.760 5.705 2.790 ;
      RECT 6.395 0.580 7.235 0.740 ;
      RECT 6.565 1.160 6.725 1.600 ;
      RECT 6.565 1.760 6.725 3.040 ;
      RECT 6.565 3.040 7.405 3.200 ;
      RECT 7.050 1.605 8.410 1.760 ;
      RECT 7.050 1.760 7.260 1.895 ;
      RECT 7.075 0.740 7.235 1.600 ;
      RECT 7.075 1.600 8.410 1.605 ;
      RECT 7.075 1.895 7.235 2.790 ;
      RECT 7.925 2.370 8.225 2.670 ;
      RECT 8.250 1.160 8.410 1.600 ;
      RECT 8.735 1.060 8.945 1.350 ;
      RECT 8.760 1.350 8.920 2.790 ;
      RECT 9.200 1.600 9.500 1.900 ;
      RECT 9.780 1.160 9.940 1.600 ;
      RECT 9.780 1.600 10.620 1.760 ;
      RECT 9.780 1.760 9.940 2.580 ;
    LAYER Metal2 ;
      RECT 0.670 1.650 3.000 1.850 ;
      RECT 11.035 0.305 11.235 0.805 ;
      RECT 11.035 2.975 11.235 3.475 ;
      RECT 11.975 1.105 15.835 1.305 ;
      RECT 12.275 0.305 12.475 0.805 ;
      RECT 12.275 2.975 12.475 3.475 ;
      RECT 13.805 0.305 14.005 0.805 ;
      RECT 13.805 2.975 14.005 3.475 ;
      RECT 18.805 0.305 19.005 0.805 ;
      RECT 19.060 2.620 19.260 3.265 ;
      RECT 2.500 0.105 20.435 0.305 ;
      RECT 2.500 0.305 2.700 0.805 ;
      RECT 2.500 2.975 2.700 3.475 ;
      RECT 2.500 3.475 20.535 3.675 ;
      RECT 20.235 0.305 20.435 0.805 ;
      RECT 20.335 2.975 20.535 3.475 ;
      RECT 3.440 1.650 7.300 1.850 ;
      RECT 3.740 0.305 3.940 0.805 ;
      RECT 3.740 2.975 3.940 3.475 ;
      RECT 4.970 1.105 8.985 1.305 ;
      RECT 5.270 0.305 5.470 0.805 ;
      RECT 5.270 2.975 5.470 3.475 ;
      RECT 7.930 2.420 19.260 2.620 ;
      RECT 9.205 1.650 11.535 1.850 ;
  END
END irqsync_sync2s_x1
