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
        RECT 18.560 1.600 19.060 1.780 ;
    END
  END CLK
  PIN RST
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 19.070 2.440 19.570 2.620 ;
        RECT 19.170 2.370 19.470 2.440 ;
        RECT 19.170 2.620 19.470 2.670 ;
    END
  END RST
  PIN RST_SYNC
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.825 1.785 ;
        RECT 0.615 1.535 0.825 1.575 ;
        RECT 0.615 1.785 0.825 1.825 ;
        RECT 0.640 1.160 0.800 1.535 ;
        RECT 0.640 1.825 0.800 2.790 ;
    END
  END RST_SYNC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 21.120 4.000 ;
        RECT 1.150 2.320 1.310 3.560 ;
        RECT 10.705 2.320 10.865 3.560 ;
        RECT 13.475 2.080 13.635 3.560 ;
        RECT 15.005 2.080 15.165 3.560 ;
        RECT 16.535 2.080 16.695 3.560 ;
        RECT 18.220 2.320 18.380 3.560 ;
        RECT 18.730 2.080 18.890 3.560 ;
        RECT 2.170 2.320 2.330 3.560 ;
        RECT 20.260 2.080 20.420 3.560 ;
        RECT 4.940 2.080 5.100 3.560 ;
        RECT 6.470 2.080 6.630 3.560 ;
        RECT 8.000 2.080 8.160 3.560 ;
        RECT 9.685 2.320 9.845 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 21.120 0.220 ;
        RECT 1.150 0.220 1.310 1.420 ;
        RECT 10.705 0.220 10.865 1.420 ;
        RECT 13.475 0.220 13.635 1.420 ;
        RECT 15.005 0.220 15.165 1.420 ;
        RECT 16.535 0.220 16.695 1.420 ;
        RECT 18.220 0.220 18.380 1.420 ;
        RECT 18.730 0.220 18.890 1.420 ;
        RECT 19.750 0.220 19.910 1.420 ;
        RECT 2.170 0.220 2.330 1.420 ;
        RECT 20.260 0.220 20.420 1.420 ;
        RECT 4.940 0.220 5.100 1.420 ;
        RECT 6.470 0.220 6.630 1.420 ;
        RECT 8.000 0.220 8.160 1.420 ;
        RECT 9.685 0.220 9.845 1.420 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.080 1.600 1.380 1.900 ;
      RECT 1.660 1.160 1.820 1.600 ;
      RECT 1.660 1.600 2.500 1.760 ;
      RECT 1.660 1.760 1.820 2.580 ;
      RECT 10.195 1.160 10.355 1.600 ;
      RECT 10.195 1.600 11.035 1.760 ;
      RECT 10.195 1.760 10.355 2.580 ;
      RECT 11.215 1.160 11.375 2.580 ;
      RECT 11.400 0.510 11.700 0.810 ;
      RECT 11.400 2.970 11.700 3.270 ;
      RECT 11.700 1.605 11.910 1.895 ;
      RECT 11.725 1.160 11.885 1.605 ;
      RECT 11.725 1.895 11.885 2.580 ;
      RECT 12.430 1.060 12.640 1.350 ;
      RECT 12.455 1.350 12.615 2.580 ;
      RECT 12.640 0.510 12.940 0.810 ;
      RECT 12.640 2.970 12.940 3.270 ;
      RECT 12.965 1.160 13.125 2.790 ;
      RECT 13.305 1.600 14.170 1.760 ;
      RECT 13.960 1.535 14.170 1.600 ;
      RECT 13.960 1.760 14.170 1.825 ;
      RECT 13.985 1.160 14.145 1.535 ;
      RECT 13.985 1.825 14.145 2.790 ;
      RECT 14.170 0.510 14.470 0.810 ;
      RECT 14.170 2.970 14.470 3.270 ;
      RECT 14.495 1.160 14.655 1.600 ;
      RECT 14.495 1.600 15.675 1.760 ;
      RECT 14.495 1.760 14.655 2.790 ;
      RECT 15.345 0.580 16.185 0.740 ;
      RECT 15.515 1.160 15.675 1.600 ;
      RECT 15.515 1.760 15.675 3.040 ;
      RECT 15.515 3.040 16.355 3.200 ;
      RECT 16.000 1.060 16.210 1.350 ;
      RECT 16.025 0.740 16.185 1.060 ;
      RECT 16.025 1.350 16.185 1.600 ;
      RECT 16.025 1.600 17.360 1.760 ;
      RECT 16.025 1.760 16.185 2.790 ;
      RECT 16.875 2.370 17.175 2.670 ;
      RECT 17.200 1.160 17.360 1.600 ;
      RECT 17.685 1.535 17.895 1.825 ;
      RECT 17.710 1.160 17.870 1.535 ;
      RECT 17.710 2.320 17.870 3.040 ;
      RECT 17.710 3.040 18.040 3.200 ;
      RECT 19.215 0.515 19.425 0.805 ;
      RECT 19.240 0.805 19.400 1.600 ;
      RECT 19.240 1.600 19.910 1.760 ;
      RECT 19.425 2.970 19.725 3.270 ;
      RECT 19.750 1.760 19.910 2.790 ;
      RECT 2.680 1.160 2.840 2.580 ;
      RECT 2.865 0.510 3.165 0.810 ;
      RECT 2.865 2.970 3.165 3.270 ;
      RECT 20.600 0.510 20.900 0.810 ;
      RECT 20.745 2.975 20.955 3.265 ;
      RECT 20.770 1.160 20.930 2.975 ;
      RECT 3.165 1.605 3.375 1.895 ;
      RECT 3.190 1.160 3.350 1.605 ;
      RECT 3.190 1.895 3.350 2.580 ;
      RECT 3.895 1.605 4.105 1.895 ;
      RECT 3.920 1.160 4.080 1.605 ;
      RECT 3.920 1.895 4.080 2.580 ;
      RECT 4.105 0.510 4.405 0.810 ;
      RECT 4.105 2.970 4.405 3.270 ;
      RECT 4.430 1.160 4.590 2.790 ;
      RECT 4.770 1.600 5.610 1.760 ;
      RECT 5.425 1.060 5.635 1.350 ;
      RECT 5.450 1.350 5.610 1.600 ;
      RECT 5.450 1.760 5.610 2.790 ;
      RECT 5.635 0.510 5.935 0.810 ;
      RECT 5.635 2.970 5.935 3.270 ;
      RECT 5.960 1.160 6.120 1.600 ;
      RECT 5.960 1.600 7.140 1.760 ;
      RECT 5.960 1.760 6.120 2.790 ;
      RECT 6.810 0.580 7.650 0.740 ;
      RECT 6.980 1.160 7.140 1.600 ;
      RECT 6.980 1.760 7.140 3.040 ;
      RECT 6.980 3.040 7.820 3.200 ;
      RECT 7.465 1.605 8.825 1.760 ;
      RECT 7.465 1.760 7.675 1.895 ;
      RECT 7.490 0.740 7.650 1.600 ;
      RECT 7.490 1.600 8.825 1.605 ;
      RECT 7.490 1.895 7.650 2.790 ;
      RECT 8.340 2.370 8.640 2.670 ;
      RECT 8.665 1.160 8.825 1.600 ;
      RECT 9.150 1.060 9.360 1.350 ;
      RECT 9.175 1.350 9.335 2.790 ;
      RECT 9.615 1.600 9.915 1.900 ;
    LAYER Metal2 ;
      RECT 1.130 1.605 1.330 1.650 ;
      RECT 1.130 1.650 3.370 1.850 ;
      RECT 1.130 1.850 1.330 1.895 ;
      RECT 11.450 0.305 11.650 0.805 ;
      RECT 11.450 2.975 11.650 3.475 ;
      RECT 11.705 1.605 11.905 1.650 ;
      RECT 11.705 1.850 11.905 1.895 ;
      RECT 12.435 1.060 12.635 1.105 ;
      RECT 12.435 1.105 16.205 1.305 ;
      RECT 12.435 1.305 12.635 1.350 ;
      RECT 12.690 0.305 12.890 0.805 ;
      RECT 12.690 2.975 12.890 3.475 ;
      RECT 13.965 1.535 14.165 1.580 ;
      RECT 13.965 1.580 17.890 1.780 ;
      RECT 13.965 1.780 14.165 1.825 ;
      RECT 14.220 0.305 14.420 0.805 ;
      RECT 14.220 2.975 14.420 3.475 ;
      RECT 16.005 1.060 16.205 1.105 ;
      RECT 16.005 1.305 16.205 1.350 ;
      RECT 16.925 2.375 17.125 2.420 ;
      RECT 16.925 2.620 17.125 2.665 ;
      RECT 17.690 1.535 17.890 1.580 ;
      RECT 17.690 1.780 17.890 1.825 ;
      RECT 19.220 0.305 19.420 0.805 ;
      RECT 19.220 2.375 19.420 2.420 ;
      RECT 19.220 2.620 19.675 2.665 ;
      RECT 19.475 2.665 19.675 3.265 ;
      RECT 2.915 0.105 20.850 0.305 ;
      RECT 2.915 0.305 3.115 0.805 ;
      RECT 2.915 2.975 3.115 3.475 ;
      RECT 2.915 3.475 20.950 3.675 ;
      RECT 20.650 0.305 20.850 0.805 ;
      RECT 20.750 2.975 20.950 3.475 ;
      RECT 3.170 1.605 3.370 1.650 ;
      RECT 3.170 1.850 3.370 1.895 ;
      RECT 3.900 1.605 4.100 1.650 ;
      RECT 3.900 1.650 7.670 1.850 ;
      RECT 3.900 1.850 4.100 1.895 ;
      RECT 4.155 0.305 4.355 0.805 ;
      RECT 4.155 2.975 4.355 3.475 ;
      RECT 5.430 1.060 5.630 1.105 ;
      RECT 5.430 1.105 9.355 1.305 ;
      RECT 5.430 1.305 5.630 1.350 ;
      RECT 5.685 0.305 5.885 0.805 ;
      RECT 5.685 2.975 5.885 3.475 ;
      RECT 7.470 1.605 7.670 1.650 ;
      RECT 7.470 1.850 7.670 1.895 ;
      RECT 8.390 2.375 8.590 2.420 ;
      RECT 8.390 2.420 19.675 2.620 ;
      RECT 8.390 2.620 8.590 2.665 ;
      RECT 9.155 1.060 9.355 1.105 ;
      RECT 9.155 1.305 9.355 1.350 ;
      RECT 9.665 1.605 9.865 1.650 ;
      RECT 9.665 1.650 11.905 1.850 ;
      RECT 9.665 1.850 9.865 1.895 ;
  END
END irqsync_rstsync2_h
