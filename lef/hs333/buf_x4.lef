VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO fira_hs333__buf_x4
  CLASS CORE ;
  FOREIGN fira_hs333__buf_x4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.840 BY 3.330 ;
  SYMMETRY X Y ;
  SITE fira_hs333_site ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.030 1.210 3.200 1.545 ;
    END
  END A
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 3.840 0.085 ;
        RECT 0.295 0.085 0.465 1.070 ;
        RECT 1.525 0.085 1.695 1.070 ;
        RECT 2.755 0.085 2.925 0.810 ;
      LAYER met1 ;
        RECT 0.000 -0.245 3.840 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 3.840 1.370 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 4.030 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.295 1.955 0.465 3.245 ;
        RECT 1.525 1.955 1.695 3.245 ;
        RECT 2.755 1.955 2.925 3.245 ;
        RECT 0.000 3.245 3.840 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.085 3.840 3.575 ;
    END
  END VPWR
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.910 0.400 1.080 2.965 ;
        RECT 2.140 0.400 2.310 2.965 ;
      LAYER met1 ;
        RECT 0.850 2.290 2.370 2.520 ;
    END
  END X
  OBS
      LAYER li1 ;
        RECT 3.370 0.480 3.540 2.965 ;
        RECT 1.250 1.420 1.420 1.750 ;
        RECT 0.570 1.455 0.740 1.785 ;
        RECT 1.800 1.455 1.970 1.785 ;
        RECT 2.480 1.455 2.650 1.785 ;
      LAYER met1 ;
        RECT 0.510 1.550 3.600 1.780 ;
  END
END fira_hs333__buf_x4
END LIBRARY
