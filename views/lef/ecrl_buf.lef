VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO ecrl_buf
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN ecrl_buf 0.000 0.000 ;
  SIZE 2.880 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ucharge_hv ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.420 0.310 1.155 0.840 ;
    END
  END A
  PIN AB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.725 0.310 2.460 0.840 ;
    END
  END AB
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met1 ;
        RECT 1.120 1.905 1.760 3.275 ;
    END
  END CK
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.880 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 2.880 1.570 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.070 2.880 4.070 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 2.880 4.310 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.825 1.900 2.460 2.070 ;
        RECT 2.290 1.095 2.460 3.705 ;
    END
  END Y
  PIN YB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.420 1.095 0.590 3.705 ;
        RECT 0.420 2.260 2.055 2.430 ;
    END
  END YB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.120 2.880 0.120 ;
      RECT 0.000 3.950 2.880 4.190 ;
      RECT 1.355 0.000 1.525 1.425 ;
      RECT 1.355 1.095 1.525 1.425 ;
      RECT 1.355 2.655 1.525 3.705 ;
    LAYER met2 ;
      RECT 0.000 0.465 2.880 0.645 ;
      RECT 0.000 0.835 2.880 1.015 ;
      RECT 0.000 1.205 2.880 1.385 ;
      RECT 0.000 1.575 2.880 1.755 ;
      RECT 0.000 1.945 2.880 2.125 ;
      RECT 0.000 2.315 2.880 2.495 ;
      RECT 0.000 2.685 2.880 2.865 ;
      RECT 0.000 3.055 2.880 3.235 ;
  END
END ecrl_buf
END LIBRARY
