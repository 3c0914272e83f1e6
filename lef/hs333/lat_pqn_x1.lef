VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO fira_hs333__lat_pqn_x1
  CLASS CORE ;
  FOREIGN fira_hs333__lat_pqn_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.720 BY 3.330 ;
  SYMMETRY X Y ;
  SITE fira_hs333_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.815 1.455 2.985 1.785 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.515 2.055 0.685 2.385 ;
    END
  END GATE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 6.720 0.085 ;
        RECT 0.790 0.085 0.960 0.745 ;
        RECT 2.540 0.085 2.710 0.745 ;
        RECT 4.620 0.085 4.790 0.745 ;
        RECT 6.370 0.085 6.540 0.810 ;
      LAYER met1 ;
        RECT 0.000 -0.245 6.720 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 6.720 1.370 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 6.910 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 5.755 1.955 5.925 3.245 ;
        RECT 0.790 2.585 0.960 3.245 ;
        RECT 2.540 2.585 2.710 3.245 ;
        RECT 4.620 2.585 4.790 3.245 ;
        RECT 0.000 3.245 6.720 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.085 6.720 3.575 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.925 0.480 2.095 2.965 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.755 0.480 5.925 1.750 ;
        RECT 6.370 1.580 6.540 2.965 ;
    END
  END Q_N
  OBS
      LAYER li1 ;
        RECT 0.175 0.415 0.345 2.915 ;
        RECT 1.405 0.415 1.575 2.915 ;
        RECT 3.575 0.415 3.745 2.915 ;
        RECT 5.235 0.415 5.405 2.915 ;
        RECT 3.235 0.840 3.405 1.230 ;
        RECT 4.345 0.915 4.515 1.380 ;
        RECT 1.065 1.050 1.235 1.380 ;
        RECT 6.095 1.080 6.265 1.410 ;
        RECT 3.915 1.210 4.085 1.785 ;
        RECT 2.265 1.475 2.435 1.805 ;
        RECT 4.895 1.475 5.065 1.805 ;
        RECT 3.235 1.950 3.405 2.325 ;
        RECT 3.915 2.055 4.085 2.490 ;
      LAYER met1 ;
        RECT 1.345 0.810 3.465 1.040 ;
        RECT 0.115 1.180 4.145 1.410 ;
        RECT 4.285 1.180 6.325 1.410 ;
        RECT 2.205 1.550 5.125 1.780 ;
        RECT 5.695 1.550 6.600 1.780 ;
        RECT 0.115 1.920 3.465 2.150 ;
        RECT 1.345 2.290 4.145 2.520 ;
  END
END fira_hs333__lat_pqn_x1
END LIBRARY
