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
        RECT 0.375 1.600 0.845 1.825 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.175 1.535 11.625 1.600 ;
        RECT 11.175 1.600 11.695 1.775 ;
        RECT 11.175 1.775 11.625 1.825 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 2.535 1.535 2.745 1.825 ;
        RECT 2.555 0.740 2.715 1.535 ;
        RECT 2.555 1.825 2.715 2.840 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 12.480 4.000 ;
        RECT 0.515 2.080 0.675 3.560 ;
        RECT 1.535 2.080 1.695 3.560 ;
        RECT 11.345 2.380 11.505 3.560 ;
        RECT 3.065 2.110 3.225 3.560 ;
        RECT 5.135 2.110 5.295 3.560 ;
        RECT 7.745 2.320 7.905 3.560 ;
        RECT 9.275 2.320 9.435 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 12.480 0.220 ;
        RECT 0.465 1.195 0.725 1.355 ;
        RECT 0.515 0.220 0.675 1.195 ;
        RECT 1.535 0.220 1.695 1.420 ;
        RECT 11.295 1.195 11.555 1.355 ;
        RECT 11.345 0.220 11.505 1.195 ;
        RECT 3.065 0.220 3.225 1.420 ;
        RECT 5.135 0.220 5.295 1.420 ;
        RECT 7.745 0.220 7.905 1.420 ;
        RECT 9.275 0.220 9.435 1.420 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 1.025 0.560 1.185 1.600 ;
      RECT 1.025 1.600 1.865 1.760 ;
      RECT 1.025 1.760 1.185 3.120 ;
      RECT 1.025 3.120 1.325 3.330 ;
      RECT 1.165 3.330 1.325 3.380 ;
      RECT 10.325 0.740 10.485 1.600 ;
      RECT 10.695 0.550 10.855 0.600 ;
      RECT 10.695 0.600 10.995 0.810 ;
      RECT 10.835 0.810 10.995 3.020 ;
      RECT 11.875 0.450 12.175 0.660 ;
      RECT 11.875 0.660 12.035 2.840 ;
      RECT 12.015 0.400 12.175 0.450 ;
      RECT 2.045 0.450 2.345 0.660 ;
      RECT 2.045 0.660 2.205 2.940 ;
      RECT 2.185 0.400 2.345 0.450 ;
      RECT 3.575 0.600 4.895 0.760 ;
      RECT 3.575 0.760 3.735 2.370 ;
      RECT 4.085 1.600 6.345 1.760 ;
      RECT 4.085 1.760 4.245 3.230 ;
      RECT 4.735 0.550 4.895 0.600 ;
      RECT 4.735 0.760 4.895 0.810 ;
      RECT 6.185 1.160 6.345 1.600 ;
      RECT 6.185 1.760 6.345 2.790 ;
      RECT 6.695 1.160 6.855 1.600 ;
      RECT 6.695 1.600 8.415 1.760 ;
      RECT 6.695 1.760 6.855 2.790 ;
      RECT 8.085 0.600 8.925 0.760 ;
      RECT 8.255 1.160 8.415 1.600 ;
      RECT 8.255 1.760 8.415 3.020 ;
      RECT 8.255 3.020 9.095 3.180 ;
      RECT 8.765 0.760 8.925 1.600 ;
      RECT 8.765 1.600 10.485 1.760 ;
      RECT 8.765 1.760 8.925 2.580 ;
      RECT 9.675 2.970 9.835 3.020 ;
      RECT 9.675 3.020 10.995 3.180 ;
      RECT 9.675 3.180 9.835 3.230 ;
  END
END irqsync_dff_x1
