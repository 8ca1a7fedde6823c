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
        RECT 0.615 2.375 0.850 2.415 ;
        RECT 0.615 2.415 1.105 2.625 ;
        RECT 0.615 2.625 0.850 2.665 ;
        RECT 0.690 2.080 0.850 2.375 ;
        RECT 0.690 2.665 0.850 2.680 ;
    END
  END L_HI
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.440 4.000 ;
        RECT 0.180 2.080 0.340 3.560 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.440 0.220 ;
        RECT 0.180 0.220 0.340 1.420 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.385 1.670 0.850 1.830 ;
      RECT 0.690 0.820 0.850 1.670 ;
  END
END irqsync_tiehi
