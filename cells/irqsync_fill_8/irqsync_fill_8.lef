MACRO irqsync_fill_8
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN irqsync_fill_8 0 0 ;
  SIZE 3.840 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 3.840 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 3.840 0.220 ;
    END
  END VSS
END irqsync_fill_8
