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
        RECT 18.795 1.600 19.295 1.780 ;
        RECT 18.855 1.535 19.065 1.600 ;
        RECT 18.855 1.780 19.065 1.825 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.540 1.600 14.380 1.760 ;
        RECT 13.815 1.535 14.380 1.600 ;
        RECT 13.815 1.760 14.380 1.825 ;
        RECT 14.220 1.160 14.380 1.535 ;
        RECT 14.220 1.825 14.380 2.790 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.365 1.600 1.035 1.760 ;
        RECT 0.375 1.535 1.035 1.600 ;
        RECT 0.375 1.760 1.035 1.825 ;
        RECT 0.875 1.160 1.035 1.535 ;
        RECT 0.875 1.825 1.035 2.790 ;
    END
  END Q
  PIN SET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.775 1.600 18.275 1.780 ;
        RECT 17.895 1.535 18.105 1.600 ;
        RECT 17.895 1.780 18.105 1.825 ;
    END
  END SET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 21.600 4.000 ;
        RECT 0.365 2.080 0.525 3.560 ;
        RECT 1.385 2.320 1.545 3.560 ;
        RECT 10.940 2.320 11.100 3.560 ;
        RECT 13.710 2.080 13.870 3.560 ;
        RECT 15.240 2.080 15.400 3.560 ;
        RECT 16.770 2.080 16.930 3.560 ;
        RECT 17.945 2.320 18.105 3.560 ;
        RECT 18.965 2.080 19.125 3.560 ;
        RECT 2.405 2.320 2.565 3.560 ;
        RECT 20.495 2.080 20.655 3.560 ;
        RECT 5.175 2.080 5.335 3.560 ;
        RECT 6.705 2.080 6.865 3.560 ;
        RECT 8.235 2.080 8.395 3.560 ;
        RECT 9.920 2.320 10.080 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 21.600 0.220 ;
        RECT 0.315 1.195 0.575 1.355 ;
        RECT 0.365 0.220 0.525 1.195 ;
        RECT 1.385 0.220 1.545 1.420 ;
        RECT 10.940 0.220 11.100 1.420 ;
        RECT 13.660 1.195 13.920 1.355 ;
        RECT 13.710 0.220 13.870 1.195 ;
        RECT 15.240 0.220 15.400 1.420 ;
        RECT 16.770 0.220 16.930 1.420 ;
        RECT 17.895 1.195 18.155 1.355 ;
        RECT 17.945 0.220 18.105 1.195 ;
        RECT 18.915 1.195 19.175 1.355 ;
        RECT 18.965 0.220 19.125 1.195 ;
        RECT 19.985 0.220 20.145 1.420 ;
        RECT 2.405 0.220 2.565 1.420 ;
        RECT 20.495 0.220 20.655 1.420 ;
        RECT 5.175 0.220 5.335 1.420 ;
        RECT 6.705 0.220 6.865 1.420 ;
        RECT 8.235 0.220 8.395 1.420 ;
        RECT 9.920 0.220 10.080 1.420 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.315 1.600 1.615 1.900 ;
      RECT 1.895 1.160 2.055 1.600 ;
      RECT 1.895 1.600 2.735 1.760 ;
      RECT 1.895 1.760 2.055 2.580 ;
      RECT 10.430 1.160 10.590 1.600 ;
      RECT 10.430 1.600 11.270 1.760 ;
      RECT 10.430 1.760 10.590 2.580 ;
      RECT 11.450 1.160 11.610 2.580 ;
      RECT 11.635 0.510 11.935 0.810 ;
      RECT 11.635 2.970 11.935 3.270 ;
      RECT 11.935 1.605 12.145 1.895 ;
      RECT 11.960 1.160 12.120 1.605 ;
      RECT 11.960 1.895 12.120 2.580 ;
      RECT 12.665 1.060 12.875 1.350 ;
      RECT 12.690 1.350 12.850 2.580 ;
      RECT 12.875 0.510 13.175 0.810 ;
      RECT 12.875 2.970 13.175 3.270 ;
      RECT 13.200 1.160 13.360 2.790 ;
      RECT 14.405 0.510 14.705 0.810 ;
      RECT 14.405 2.970 14.705 3.270 ;
      RECT 14.730 1.160 14.890 1.600 ;
      RECT 14.730 1.600 15.910 1.760 ;
      RECT 14.730 1.760 14.890 2.790 ;
      RECT 15.580 0.580 16.420 0.740 ;
      RECT 15.750 1.160 15.910 1.600 ;
      RECT 15.750 1.760 15.910 3.040 ;
      RECT 15.750 3.040 16.590 3.200 ;
      RECT 16.235 1.060 16.445 1.350 ;
      RECT 16.260 0.740 16.420 1.060 ;
      RECT 16.260 1.350 16.420 1.600 ;
      RECT 16.260 1.600 17.595 1.760 ;
      RECT 16.260 1.760 16.420 2.790 ;
      RECT 17.110 2.370 17.410 2.670 ;
      RECT 17.435 1.160 17.595 1.600 ;
      RECT 18.430 2.375 18.640 2.665 ;
      RECT 18.455 1.160 18.615 2.375 ;
      RECT 19.450 0.515 19.660 0.805 ;
      RECT 19.475 0.805 19.635 1.600 ;
      RECT 19.475 1.600 20.145 1.760 ;
      RECT 19.660 2.970 19.960 3.270 ;
      RECT 19.985 1.760 20.145 2.790 ;
      RECT 2.915 1.160 3.075 2.580 ;
      RECT 20.835 0.510 21.135 0.810 ;
      RECT 20.980 2.975 21.190 3.265 ;
      RECT 21.005 1.160 21.165 2.975 ;
      RECT 3.100 0.510 3.400 0.810 ;
      RECT 3.100 2.970 3.400 3.270 ;
      RECT 3.400 1.605 3.610 1.895 ;
      RECT 3.425 1.160 3.585 1.605 ;
      RECT 3.425 1.895 3.585 2.580 ;
      RECT 4.130 1.605 4.340 1.895 ;
      RECT 4.155 1.160 4.315 1.605 ;
      RECT 4.155 1.895 4.315 2.580 ;
      RECT 4.340 0.510 4.640 0.810 ;
      RECT 4.340 2.970 4.640 3.270 ;
      RECT 4.665 1.160 4.825 2.790 ;
      RECT 5.005 1.600 5.845 1.760 ;
      RECT 5.660 1.060 5.870 1.350 ;
      RECT 5.685 1.350 5.845 1.600 ;
      RECT 5.685 1.760 5.845 2.790 ;
      RECT 5.870 0.510 6.170 0.810 ;
      RECT 5.870 2.970 6.170 3.270 ;
      RECT 6.195 1.160 6.355 1.600 ;
      RECT 6.195 1.600 7.375 1.760 ;
      RECT 6.195 1.760 6.355 2.790 ;
      RECT 7.045 0.580 7.885 0.740 ;
      RECT 7.215 1.160 7.375 1.600 ;
      RECT 7.215 1.760 7.375 3.040 ;
      RECT 7.215 3.040 8.055 3.200 ;
      RECT 7.700 1.605 9.060 1.760 ;
      RECT 7.700 1.760 7.910 1.895 ;
      RECT 7.725 0.740 7.885 1.600 ;
      RECT 7.725 1.600 9.060 1.605 ;
      RECT 7.725 1.895 7.885 2.790 ;
      RECT 8.575 2.370 8.875 2.670 ;
      RECT 8.900 1.160 9.060 1.600 ;
      RECT 9.385 1.060 9.595 1.350 ;
      RECT 9.410 1.350 9.570 2.790 ;
      RECT 9.850 1.600 10.150 1.900 ;
    LAYER Metal2 ;
      RECT 1.320 1.650 3.650 1.850 ;
      RECT 11.685 0.305 11.885 0.805 ;
      RECT 11.685 2.975 11.885 3.475 ;
      RECT 12.625 1.105 16.485 1.305 ;
      RECT 12.925 0.305 13.125 0.805 ;
      RECT 12.925 2.975 13.125 3.475 ;
      RECT 14.455 0.305 14.655 0.805 ;
      RECT 14.455 2.975 14.655 3.475 ;
      RECT 19.455 0.305 19.655 0.805 ;
      RECT 19.710 2.620 19.910 3.265 ;
      RECT 20.885 0.305 21.085 0.805 ;
      RECT 20.985 2.975 21.185 3.475 ;
      RECT 3.150 0.105 21.085 0.305 ;
      RECT 3.150 0.305 3.350 0.805 ;
      RECT 3.150 2.975 3.350 3.475 ;
      RECT 3.150 3.475 21.185 3.675 ;
      RECT 4.090 1.650 7.950 1.850 ;
      RECT 4.390 0.305 4.590 0.805 ;
      RECT 4.390 2.975 4.590 3.475 ;
      RECT 5.620 1.105 9.635 1.305 ;
      RECT 5.920 0.305 6.120 0.805 ;
      RECT 5.920 2.975 6.120 3.475 ;
      RECT 8.580 2.420 19.910 2.620 ;
      RECT 9.855 1.650 12.185 1.850 ;
  END
END irqsync_sync2s_x2
