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
