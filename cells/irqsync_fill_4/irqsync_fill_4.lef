MACRO irqsync_fill_4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN irqsync_fill_4 0 0 ;
  SIZE 1.920 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 1.920 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
END irqsync_fill_4
