VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO tie
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tie 0 0 ;
  SIZE 1.920 BY 5.040 ;
  SYMMETRY X Y ;
  SITE cisla_site ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 1.100 1.680 1.360 1.840 ;
        RECT 1.150 1.840 1.310 3.670 ;
        RECT 1.100 3.670 1.360 3.830 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.590 0.650 0.850 0.810 ;
        RECT 0.640 0.810 0.800 3.200 ;
        RECT 0.590 3.200 0.850 3.360 ;
    END
  END LO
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
      RECT 1.150 0.220 1.310 0.650 ;
      RECT 1.100 0.650 1.360 0.810 ;
      RECT 0.590 3.670 0.850 3.830 ;
      RECT 0.640 3.830 0.800 4.820 ;
  END
END tie

END LIBRARY
