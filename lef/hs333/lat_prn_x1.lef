VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO fira_hs333__lat_prn_x1
  CLASS CORE ;
  FOREIGN fira_hs333__lat_prn_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.720 BY 3.330 ;
  SYMMETRY X Y ;
  SITE fira_hs333_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.315 1.950 4.485 2.310 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.450 1.040 5.620 1.380 ;
    END
  END GATE
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.235 1.950 2.405 2.310 ;
    END
  END RESET_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 6.720 0.085 ;
        RECT 0.825 0.085 0.995 0.745 ;
        RECT 1.960 0.085 2.130 0.810 ;
        RECT 5.725 0.085 5.895 0.745 ;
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
        RECT 0.825 2.585 0.995 3.245 ;
        RECT 2.510 2.585 2.680 3.245 ;
        RECT 4.590 2.585 4.760 3.245 ;
        RECT 5.725 2.585 5.895 3.245 ;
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
        RECT 0.210 0.470 0.380 2.965 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 1.440 0.415 1.610 2.915 ;
        RECT 2.510 0.415 2.680 0.745 ;
        RECT 3.555 0.415 3.725 2.915 ;
        RECT 4.590 0.415 4.760 0.745 ;
        RECT 5.110 0.415 5.280 2.915 ;
        RECT 6.340 0.415 6.510 2.915 ;
        RECT 3.895 0.840 4.065 1.230 ;
        RECT 3.215 0.900 3.385 1.750 ;
        RECT 0.550 1.050 0.720 1.380 ;
        RECT 1.100 1.050 1.270 1.380 ;
        RECT 2.785 1.440 2.955 1.770 ;
        RECT 3.895 1.440 4.065 1.770 ;
        RECT 6.000 1.580 6.170 1.910 ;
        RECT 3.215 2.055 3.385 2.490 ;
        RECT 1.960 2.585 2.130 2.915 ;
      LAYER met1 ;
        RECT 2.450 0.440 4.820 0.670 ;
        RECT 3.835 0.810 6.570 1.040 ;
        RECT 0.490 1.180 3.785 1.410 ;
        RECT 1.380 1.550 3.015 1.780 ;
        RECT 3.155 1.550 6.230 1.780 ;
        RECT 3.155 2.290 6.570 2.520 ;
        RECT 1.900 2.660 3.785 2.890 ;
  END
END fira_hs333__lat_prn_x1
END LIBRARY
