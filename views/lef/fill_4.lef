VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fill_4
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN fill_4 0.000 0.000 ;
  SIZE 1.920 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ucharge_hv ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 1.920 4.310 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.120 1.920 0.120 ;
      RECT 0.000 3.950 1.920 4.190 ;
    LAYER met2 ;
      RECT 0.000 0.465 1.920 0.645 ;
      RECT 0.000 0.835 1.920 1.015 ;
      RECT 0.000 1.205 1.920 1.385 ;
      RECT 0.000 1.575 1.920 1.755 ;
      RECT 0.000 1.945 1.920 2.125 ;
      RECT 0.000 2.315 1.920 2.495 ;
      RECT 0.000 2.685 1.920 2.865 ;
      RECT 0.000 3.055 1.920 3.235 ;
  END
END fill_4
END LIBRARY
