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
        RECT 0.615 1.115 0.850 1.155 ;
        RECT 0.615 1.155 1.105 1.365 ;
        RECT 0.615 1.365 0.850 1.405 ;
        RECT 0.690 0.820 0.850 1.115 ;
        RECT 0.690 1.405 0.850 1.420 ;
    END
  END L_LO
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
      RECT 0.690 1.830 0.850 2.680 ;
  END
END irqsync_tielo
