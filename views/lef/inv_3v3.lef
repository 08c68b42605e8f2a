VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO inv_3v3
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN inv_3v3 0.000 0.000 ;
  SIZE 1.920 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ucharge_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.875 1.650 1.045 3.600 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.920 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 1.920 1.570 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.070 1.920 4.070 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 1.920 4.310 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.290 0.685 1.540 3.705 ;
    END
  END Y
  OBS
    LAYER li1 ;
      RECT 0.000 -0.120 1.920 0.120 ;
      RECT 0.000 3.950 1.920 4.190 ;
      RECT 0.380 0.000 0.550 1.375 ;
      RECT 0.460 2.655 0.630 4.070 ;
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
END inv_3v3
END LIBRARY
