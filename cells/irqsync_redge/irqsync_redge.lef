MACRO irqsync_redge
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irqsync_redge 0 0 ;
  SIZE 30.240 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 27.685 1.600 28.185 1.780 ;
        RECT 27.735 1.535 28.185 1.600 ;
        RECT 27.735 1.780 28.185 1.825 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 22.620 1.600 23.460 1.760 ;
        RECT 22.935 1.535 23.460 1.600 ;
        RECT 22.935 1.760 23.460 1.825 ;
        RECT 23.300 1.160 23.460 1.535 ;
        RECT 23.300 1.825 23.460 2.790 ;
    END
  END D
  PIN P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.335 1.575 0.865 1.600 ;
        RECT 0.335 1.600 1.270 1.760 ;
        RECT 0.335 1.760 0.865 1.785 ;
        RECT 0.600 1.785 0.760 3.240 ;
        RECT 1.110 1.160 1.270 1.600 ;
    END
  END P
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 26.500 1.600 27.165 1.760 ;
        RECT 26.535 1.535 26.985 1.600 ;
        RECT 26.535 1.760 26.985 1.825 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 30.240 4.000 ;
        RECT 1.620 2.080 1.780 3.560 ;
        RECT 10.820 2.320 10.980 3.560 ;
        RECT 11.840 2.320 12.000 3.560 ;
        RECT 14.610 2.080 14.770 3.560 ;
        RECT 16.450 2.080 16.610 3.560 ;
        RECT 17.980 2.080 18.140 3.560 ;
        RECT 19.000 2.320 19.160 3.560 ;
        RECT 2.640 2.320 2.800 3.560 ;
        RECT 20.020 2.320 20.180 3.560 ;
        RECT 22.790 2.080 22.950 3.560 ;
        RECT 24.630 2.080 24.790 3.560 ;
        RECT 26.160 2.080 26.320 3.560 ;
        RECT 26.670 2.320 26.830 3.560 ;
        RECT 27.855 2.080 28.015 3.560 ;
        RECT 29.385 2.080 29.545 3.560 ;
        RECT 3.660 2.320 3.820 3.560 ;
        RECT 6.430 2.080 6.590 3.560 ;
        RECT 8.270 2.080 8.430 3.560 ;
        RECT 9.800 2.080 9.960 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 30.240 0.220 ;
        RECT 0.550 1.210 0.810 1.370 ;
        RECT 0.600 0.220 0.760 1.210 ;
        RECT 1.620 0.220 1.780 1.420 ;
        RECT 10.820 0.220 10.980 1.420 ;
        RECT 11.840 0.220 12.000 1.420 ;
        RECT 14.610 0.220 14.770 1.420 ;
        RECT 16.450 0.220 16.610 1.420 ;
        RECT 17.980 0.220 18.140 1.420 ;
        RECT 19.000 0.220 19.160 1.420 ;
        RECT 2.640 0.220 2.800 1.420 ;
        RECT 20.020 0.220 20.180 1.420 ;
        RECT 22.740 1.195 23.000 1.355 ;
        RECT 22.790 0.220 22.950 1.195 ;
        RECT 24.630 0.220 24.790 1.420 ;
        RECT 26.110 1.195 26.370 1.355 ;
        RECT 26.160 0.220 26.320 1.195 ;
        RECT 26.620 1.195 26.880 1.355 ;
        RECT 26.670 0.220 26.830 1.195 ;
        RECT 27.805 1.195 28.065 1.355 ;
        RECT 27.855 0.220 28.015 1.195 ;
        RECT 28.875 0.220 29.035 1.420 ;
        RECT 29.385 0.220 29.545 1.420 ;
        RECT 3.660 0.220 3.820 1.420 ;
        RECT 6.430 0.220 6.590 1.420 ;
        RECT 8.270 0.220 8.430 1.420 ;
        RECT 9.800 0.220 9.960 1.420 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.940 0.510 1.240 0.810 ;
      RECT 1.450 1.600 2.290 1.760 ;
      RECT 10.285 1.060 10.495 1.350 ;
      RECT 10.310 1.350 10.470 2.790 ;
      RECT 10.750 1.600 11.050 1.900 ;
      RECT 11.330 1.160 11.490 1.600 ;
      RECT 11.330 1.600 12.170 1.760 ;
      RECT 11.330 1.760 11.490 2.580 ;
      RECT 12.350 1.160 12.510 2.580 ;
      RECT 12.535 0.510 12.835 0.810 ;
      RECT 12.535 2.970 12.835 3.270 ;
      RECT 12.835 1.605 13.045 1.895 ;
      RECT 12.860 1.160 13.020 1.605 ;
      RECT 12.860 1.895 13.020 2.580 ;
      RECT 13.565 1.605 13.775 1.895 ;
      RECT 13.590 1.160 13.750 1.605 ;
      RECT 13.590 1.895 13.750 2.580 ;
      RECT 13.775 0.510 14.075 0.810 ;
      RECT 13.775 2.970 14.075 3.270 ;
      RECT 14.100 1.160 14.260 2.790 ;
      RECT 14.440 1.600 15.280 1.760 ;
      RECT 15.095 1.060 15.305 1.350 ;
      RECT 15.120 1.350 15.280 1.600 ;
      RECT 15.120 1.760 15.280 2.790 ;
      RECT 15.305 0.510 15.605 0.810 ;
      RECT 15.305 2.970 15.605 3.270 ;
      RECT 15.630 1.160 15.790 1.600 ;
      RECT 15.630 1.600 17.120 1.760 ;
      RECT 15.630 1.760 15.790 2.790 ;
      RECT 15.970 2.370 16.270 2.670 ;
      RECT 16.790 0.580 17.630 0.740 ;
      RECT 16.960 1.160 17.120 1.600 ;
      RECT 16.960 1.760 17.120 3.040 ;
      RECT 16.960 3.040 17.800 3.200 ;
      RECT 17.445 1.605 17.655 1.895 ;
      RECT 17.470 0.740 17.630 1.605 ;
      RECT 17.470 1.895 17.630 2.790 ;
      RECT 18.465 1.060 18.675 1.350 ;
      RECT 18.490 1.350 18.650 2.790 ;
      RECT 18.930 1.600 19.230 1.900 ;
      RECT 19.510 1.160 19.670 1.600 ;
      RECT 19.510 1.600 20.350 1.760 ;
      RECT 19.510 1.760 19.670 2.580 ;
      RECT 2.130 1.160 2.290 1.600 ;
      RECT 2.130 1.760 2.290 2.790 ;
      RECT 2.570 1.600 2.870 1.900 ;
      RECT 20.530 1.160 20.690 2.580 ;
      RECT 20.715 0.510 21.015 0.810 ;
      RECT 20.715 2.970 21.015 3.270 ;
      RECT 21.015 1.605 21.225 1.895 ;
      RECT 21.040 1.160 21.200 1.605 ;
      RECT 21.040 1.895 21.200 2.580 ;
      RECT 21.745 1.060 21.955 1.350 ;
      RECT 21.770 1.350 21.930 2.580 ;
      RECT 21.955 0.510 22.255 0.810 ;
      RECT 21.955 2.970 22.255 3.270 ;
      RECT 22.280 1.160 22.440 2.790 ;
      RECT 23.485 0.510 23.785 0.810 ;
      RECT 23.485 2.970 23.785 3.270 ;
      RECT 23.810 1.160 23.970 1.600 ;
      RECT 23.810 1.600 25.300 1.760 ;
      RECT 23.810 1.760 23.970 2.790 ;
      RECT 24.150 2.370 24.450 2.670 ;
      RECT 24.970 0.580 25.810 0.740 ;
      RECT 25.140 1.160 25.300 1.600 ;
      RECT 25.140 1.760 25.300 3.040 ;
      RECT 25.140 3.040 25.980 3.200 ;
      RECT 25.625 1.060 25.835 1.350 ;
      RECT 25.650 0.740 25.810 1.060 ;
      RECT 25.650 1.350 25.810 2.790 ;
      RECT 27.320 2.375 27.530 2.665 ;
      RECT 27.345 1.160 27.505 2.375 ;
      RECT 28.340 0.515 28.550 0.805 ;
      RECT 28.365 0.805 28.525 1.600 ;
      RECT 28.365 1.600 29.035 1.760 ;
      RECT 28.550 2.970 28.850 3.270 ;
      RECT 28.875 1.760 29.035 2.790 ;
      RECT 29.725 0.510 30.025 0.810 ;
      RECT 29.870 2.975 30.080 3.265 ;
      RECT 29.895 1.160 30.055 2.975 ;
      RECT 3.150 1.160 3.310 1.600 ;
      RECT 3.150 1.600 3.990 1.760 ;
      RECT 3.150 1.760 3.310 2.580 ;
      RECT 4.170 1.160 4.330 2.580 ;
      RECT 4.355 0.510 4.655 0.810 ;
      RECT 4.355 2.970 4.655 3.270 ;
      RECT 4.655 1.605 4.865 1.895 ;
      RECT 4.680 1.160 4.840 1.605 ;
      RECT 4.680 1.895 4.840 2.580 ;
      RECT 5.385 1.605 5.595 1.895 ;
      RECT 5.410 1.160 5.570 1.605 ;
      RECT 5.410 1.895 5.570 2.580 ;
      RECT 5.595 0.510 5.895 0.810 ;
      RECT 5.595 2.970 5.895 3.270 ;
      RECT 5.895 1.060 6.105 1.350 ;
      RECT 5.920 1.350 6.080 2.790 ;
      RECT 6.260 1.600 7.100 1.760 ;
      RECT 6.915 1.060 7.125 1.350 ;
      RECT 6.940 1.350 7.100 1.600 ;
      RECT 6.940 1.760 7.100 2.790 ;
      RECT 7.125 0.510 7.425 0.810 ;
      RECT 7.125 2.970 7.425 3.270 ;
      RECT 7.450 1.160 7.610 1.600 ;
      RECT 7.450 1.600 8.940 1.760 ;
      RECT 7.450 1.760 7.610 2.790 ;
      RECT 7.790 2.370 8.090 2.670 ;
      RECT 8.610 0.580 9.450 0.740 ;
      RECT 8.780 1.160 8.940 1.600 ;
      RECT 8.780 1.760 8.940 3.040 ;
      RECT 8.780 3.040 9.620 3.200 ;
      RECT 9.265 1.605 9.475 1.895 ;
      RECT 9.290 0.740 9.450 1.605 ;
      RECT 9.290 1.895 9.450 2.790 ;
    LAYER Metal2 ;
      RECT 0.990 0.515 1.190 1.105 ;
      RECT 0.990 1.105 6.145 1.305 ;
      RECT 10.755 1.650 13.085 1.850 ;
      RECT 12.585 0.305 12.785 0.805 ;
      RECT 12.585 2.975 12.785 3.475 ;
      RECT 13.525 1.650 17.695 1.850 ;
      RECT 13.825 0.305 14.025 0.805 ;
      RECT 13.825 2.975 14.025 3.475 ;
      RECT 15.055 1.105 18.715 1.305 ;
      RECT 15.355 0.305 15.555 0.805 ;
      RECT 15.355 2.975 15.555 3.475 ;
      RECT 18.935 1.650 21.265 1.850 ;
      RECT 2.575 1.650 4.905 1.850 ;
      RECT 20.765 0.305 20.965 0.805 ;
      RECT 20.765 2.975 20.965 3.475 ;
      RECT 21.705 1.105 25.875 1.305 ;
      RECT 22.005 0.305 22.205 0.805 ;
      RECT 22.005 2.975 22.205 3.475 ;
      RECT 23.535 0.305 23.735 0.805 ;
      RECT 23.535 2.975 23.735 3.475 ;
      RECT 28.345 0.305 28.545 0.805 ;
      RECT 28.600 2.620 28.800 3.265 ;
      RECT 29.775 0.305 29.975 0.805 ;
      RECT 29.875 2.975 30.075 3.475 ;
      RECT 4.405 0.105 29.975 0.305 ;
      RECT 4.405 0.305 4.605 0.805 ;
      RECT 4.405 2.975 4.605 3.475 ;
      RECT 4.405 3.475 30.075 3.675 ;
      RECT 5.345 1.650 9.515 1.850 ;
      RECT 5.645 0.305 5.845 0.805 ;
      RECT 5.645 2.975 5.845 3.475 ;
      RECT 6.875 1.105 10.535 1.305 ;
      RECT 7.175 0.305 7.375 0.805 ;
      RECT 7.175 2.975 7.375 3.475 ;
      RECT 7.795 2.420 28.800 2.620 ;
  END
END irqsync_redge
