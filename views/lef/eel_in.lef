VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO eel_in
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  FOREIGN eel_in 0.000 0.000 ;
  SIZE 5.280 BY 4.070 ;
  SYMMETRY X Y ;
  SITE ucharge_hv ;
  PIN CK
    DIRECTION INPUT ;
    USE CLOCK ;
    PORT
      LAYER met1 ;
        RECT 2.330 0.865 2.590 1.910 ;
        RECT 2.330 1.905 2.970 3.510 ;
    END
  END CK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.725 1.820 0.895 2.510 ;
    END
  END D
  PIN PULSE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.500 0.425 2.160 1.795 ;
    END
  END PULSE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.280 0.240 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 0.000 5.280 1.570 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT 0.000 2.070 5.280 4.070 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.830 5.280 4.310 ;
    END
  END VPWR
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.545 1.900 3.180 2.070 ;
        RECT 3.010 0.990 3.180 3.705 ;
    END
  END Y
  PIN YB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.140 0.990 1.310 3.705 ;
        RECT 1.140 2.260 2.775 2.430 ;
    END
  END YB
  OBS
    LAYER li1 ;
      RECT 0.000 -0.120 5.280 0.120 ;
      RECT 0.000 3.950 5.280 4.190 ;
      RECT 0.275 0.000 0.445 1.320 ;
      RECT 0.275 0.990 0.445 1.320 ;
      RECT 1.500 1.540 2.820 1.710 ;
      RECT 1.545 0.565 2.325 0.735 ;
      RECT 2.075 0.925 2.545 1.540 ;
      RECT 2.075 0.990 2.245 1.320 ;
      RECT 2.075 2.655 2.245 3.705 ;
      RECT 2.075 2.655 2.530 3.705 ;
      RECT 3.425 1.820 3.595 2.510 ;
      RECT 3.425 1.900 4.945 2.070 ;
      RECT 3.860 1.900 4.030 3.705 ;
      RECT 3.860 2.655 4.030 3.705 ;
      RECT 3.875 0.000 4.045 1.320 ;
      RECT 3.875 0.990 4.045 1.320 ;
      RECT 4.690 2.655 4.860 3.705 ;
      RECT 4.690 2.655 4.860 4.070 ;
      RECT 4.775 0.990 4.945 1.320 ;
      RECT 4.775 0.990 4.945 2.070 ;
    LAYER met2 ;
      RECT 0.000 0.465 5.280 0.645 ;
      RECT 0.000 0.835 5.280 1.015 ;
      RECT 0.000 1.205 5.280 1.385 ;
      RECT 0.000 1.575 5.280 1.755 ;
      RECT 0.000 1.945 5.280 2.125 ;
      RECT 0.000 2.315 5.280 2.495 ;
      RECT 0.000 2.685 5.280 2.865 ;
      RECT 0.000 3.055 5.280 3.235 ;
  END
END eel_in
END LIBRARY
