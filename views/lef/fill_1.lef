VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO fill_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN fill_1 0.000 0.000 ;
  SIZE 0.480 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ucharge_hv ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.480 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 0.480 4.310 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.120 0.480 0.120 ;
      RECT 0.000 3.950 0.480 4.190 ;
    LAYER met2 ;
      RECT 0.000 0.465 0.480 0.645 ;
      RECT 0.000 0.835 0.480 1.015 ;
      RECT 0.000 1.205 0.480 1.385 ;
      RECT 0.000 1.575 0.480 1.755 ;
      RECT 0.000 1.945 0.480 2.125 ;
      RECT 0.000 2.315 0.480 2.495 ;
      RECT 0.000 2.685 0.480 2.865 ;
      RECT 0.000 3.055 0.480 3.235 ;
  END
END fill_1
END LIBRARY
