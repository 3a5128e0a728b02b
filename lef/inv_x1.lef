VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_x1 0 0 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE cisla_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 1.680 0.850 1.840 ;
        RECT 0.640 1.840 0.800 3.200 ;
        RECT 0.590 3.200 0.850 3.360 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.070 0.600 1.330 1.100 ;
        RECT 1.120 1.100 1.280 3.610 ;
        RECT 1.070 3.610 1.330 4.450 ;
    END
  END Y
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 4.820 1.920 5.260 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 1.920 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.610 0.220 0.770 0.600 ;
      RECT 0.560 0.600 0.820 1.100 ;
      RECT 0.560 3.610 0.820 4.450 ;
      RECT 0.610 4.450 0.770 4.820 ;
  END
END inv_x1

END LIBRARY
