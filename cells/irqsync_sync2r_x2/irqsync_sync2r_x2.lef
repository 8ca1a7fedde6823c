MACRO irqsync_sync2r_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN irqsync_sync2r_x2 0 0 ;
  SIZE 20.640 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 17.900 1.600 18.400 1.780 ;
        RECT 18.135 1.535 18.345 1.600 ;
        RECT 18.135 1.780 18.345 1.825 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 13.000 1.600 13.840 1.760 ;
        RECT 13.335 1.535 13.840 1.600 ;
        RECT 13.335 1.760 13.840 1.825 ;
        RECT 13.680 1.160 13.840 1.535 ;
        RECT 13.680 1.825 13.840 2.790 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.180 1.600 0.850 1.760 ;
        RECT 0.375 1.535 0.850 1.600 ;
        RECT 0.375 1.760 0.850 1.825 ;
        RECT 0.690 1.160 0.850 1.535 ;
        RECT 0.690 1.825 0.850 2.790 ;
    END
  END Q
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 16.695 1.535 17.145 1.600 ;
        RECT 16.695 1.600 17.380 1.780 ;
        RECT 16.695 1.780 17.145 1.825 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 20.640 4.000 ;
        RECT 0.180 2.080 0.340 3.560 ;
        RECT 1.200 2.320 1.360 3.560 ;
        RECT 10.400 2.320 10.560 3.560 ;
        RECT 13.170 2.080 13.330 3.560 ;
        RECT 15.010 2.080 15.170 3.560 ;
        RECT 16.540 2.080 16.700 3.560 ;
        RECT 17.050 2.320 17.210 3.560 ;
        RECT 18.070 2.080 18.230 3.560 ;
        RECT 19.600 2.080 19.760 3.560 ;
        RECT 2.220 2.320 2.380 3.560 ;
        RECT 4.990 2.080 5.150 3.560 ;
        RECT 6.830 2.080 6.990 3.560 ;
        RECT 8.360 2.080 8.520 3.560 ;
        RECT 9.380 2.320 9.540 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 20.640 0.220 ;
        RECT 0.130 1.195 0.390 1.355 ;
        RECT 0.180 0.220 0.340 1.195 ;
        RECT 1.200 0.220 1.360 1.420 ;
        RECT 10.400 0.220 10.560 1.420 ;
        RECT 13.120 1.195 13.380 1.355 ;
        RECT 13.170 0.220 13.330 1.195 ;
        RECT 15.010 0.220 15.170 1.420 ;
        RECT 16.490 1.195 16.750 1.355 ;
        RECT 16.540 0.220 16.700 1.195 ;
        RECT 17.000 1.195 17.260 1.355 ;
        RECT 17.050 0.220 17.210 1.195 ;
        RECT 18.020 1.195 18.280 1.355 ;
        RECT 18.070 0.220 18.230 1.195 ;
        RECT 19.090 0.220 19.250 1.420 ;
        RECT 19.600 0.220 19.760 1.420 ;
        RECT 2.220 0.220 2.380 1.420 ;
        RECT 4.990 0.220 5.150 1.420 ;
        RECT 6.830 0.220 6.990 1.420 ;
        RECT 8.360 0.220 8.520 1.420 ;
        RECT 9.380 0.220 9.540 1.420 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.130 1.600 1.430 1.900 ;
      RECT 1.710 1.160 1.870 1.600 ;
      RECT 1.710 1.600 2.550 1.760 ;
      RECT 1.710 1.760 1.870 2.580 ;
      RECT 10.910 1.160 11.070 2.580 ;
      RECT 11.095 0.510 11.395 0.810 ;
      RECT 11.095 2.970 11.395 3.270 ;
      RECT 11.395 1.605 11.605 1.895 ;
      RECT 11.420 1.160 11.580 1.605 ;
      RECT 11.420 1.895 11.580 2.580 ;
      RECT 12.125 1.060 12.335 1.350 ;
      RECT 12.150 1.350 12.310 2.580 ;
      RECT 12.335 0.510 12.635 0.810 ;
      RECT 12.335 2.970 12.635 3.270 ;
      RECT 12.660 1.160 12.820 2.790 ;
      RECT 13.865 0.510 14.165 0.810 ;
      RECT 13.865 2.970 14.165 3.270 ;
      RECT 14.190 1.160 14.350 1.600 ;
      RECT 14.190 1.600 15.680 1.760 ;
      RECT 14.190 1.760 14.350 2.790 ;
      RECT 14.530 2.370 14.830 2.670 ;
      RECT 15.350 0.580 16.190 0.740 ;
      RECT 15.520 1.160 15.680 1.600 ;
      RECT 15.520 1.760 15.680 3.040 ;
      RECT 15.520 3.040 16.360 3.200 ;
      RECT 16.005 1.060 16.215 1.350 ;
      RECT 16.030 0.740 16.190 1.060 ;
      RECT 16.030 1.350 16.190 2.790 ;
      RECT 17.535 2.375 17.745 2.665 ;
      RECT 17.560 1.160 17.720 2.375 ;
      RECT 18.555 0.515 18.765 0.805 ;
      RECT 18.580 0.805 18.740 1.600 ;
      RECT 18.580 1.600 19.250 1.760 ;
      RECT 18.765 2.970 19.065 3.270 ;
      RECT 19.090 1.760 19.250 2.790 ;
      RECT 19.940 0.510 20.240 0.810 ;
      RECT 2.730 1.160 2.890 2.580 ;
      RECT 2.915 0.510 3.215 0.810 ;
      RECT 2.915 2.970 3.215 3.270 ;
      RECT 20.085 2.975 20.295 3.265 ;
      RECT 20.110 1.160 20.270 2.975 ;
      RECT 3.215 1.605 3.425 1.895 ;
      RECT 3.240 1.160 3.400 1.605 ;
      RECT 3.240 1.895 3.400 2.580 ;
      RECT 3.945 1.605 4.155 1.895 ;
      RECT 3.970 1.160 4.130 1.605 ;
      RECT 3.970 1.895 4.130 2.580 ;
      RECT 4.155 0.510 4.455 0.810 ;
      RECT 4.155 2.970 4.455 3.270 ;
      RECT 4.480 1.160 4.640 2.790 ;
      RECT 4.820 1.600 5.660 1.760 ;
      RECT 5.475 1.060 5.685 1.350 ;
      RECT 5.500 1.350 5.660 1.600 ;
      RECT 5.500 1.760 5.660 2.790 ;
      RECT 5.685 0.510 5.985 0.810 ;
      RECT 5.685 2.970 5.985 3.270 ;
      RECT 6.010 1.160 6.170 1.600 ;
      RECT 6.010 1.600 7.500 1.760 ;
      RECT 6.010 1.760 6.170 2.790 ;
      RECT 6.350 2.370 6.650 2.670 ;
      RECT 7.170 0.580 8.010 0.740 ;
      RECT 7.340 1.160 7.500 1.600 ;
      RECT 7.340 1.760 7.500 3.040 ;
      RECT 7.340 3.040 8.180 3.200 ;
      RECT 7.825 1.605 8.035 1.895 ;
      RECT 7.850 0.740 8.010 1.605 ;
      RECT 7.850 1.895 8.010 2.790 ;
      RECT 8.845 1.060 9.055 1.350 ;
      RECT 8.870 1.350 9.030 2.790 ;
      RECT 9.310 1.600 9.610 1.900 ;
      RECT 9.890 1.160 10.050 1.600 ;
      RECT 9.890 1.600 10.730 1.760 ;
      RECT 9.890 1.760 10.050 2.580 ;
    LAYER Metal2 ;
      RECT 1.135 1.650 3.465 1.850 ;
      RECT 11.145 0.305 11.345 0.805 ;
      RECT 11.145 2.975 11.345 3.475 ;
      RECT 12.085 1.105 16.255 1.305 ;
      RECT 12.385 0.305 12.585 0.805 ;
      RECT 12.385 2.975 12.585 3.475 ;
      RECT 13.915 0.305 14.115 0.805 ;
      RECT 13.915 2.975 14.115 3.475 ;
      RECT 18.560 0.305 18.760 0.805 ;
      RECT 18.815 2.620 19.015 3.265 ;
      RECT 19.990 0.305 20.190 0.805 ;
      RECT 2.965 0.105 20.190 0.305 ;
      RECT 2.965 0.305 3.165 0.805 ;
      RECT 2.965 2.975 3.165 3.475 ;
      RECT 2.965 3.475 20.290 3.675 ;
      RECT 20.090 2.975 20.290 3.475 ;
      RECT 3.905 1.650 8.075 1.850 ;
      RECT 4.205 0.305 4.405 0.805 ;
      RECT 4.205 2.975 4.405 3.475 ;
      RECT 5.435 1.105 9.095 1.305 ;
      RECT 5.735 0.305 5.935 0.805 ;
      RECT 5.735 2.975 5.935 3.475 ;
      RECT 6.355 2.420 19.015 2.620 ;
      RECT 9.315 1.650 11.645 1.850 ;
  END
END irqsync_sync2r_x2
