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
