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
        RECT 4.310 1.440 4.480 1.770 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.445 1.250 5.615 1.580 ;
    END
  END GATE
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.240 1.080 2.410 1.410 ;
    END
  END RESET_B
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 6.720 0.085 ;
        RECT 0.830 0.085 1.000 0.745 ;
        RECT 1.965 0.085 2.135 0.810 ;
        RECT 5.720 0.085 5.890 0.745 ;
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
        RECT 0.830 2.585 1.000 3.245 ;
        RECT 2.515 2.585 2.685 3.245 ;
        RECT 4.585 2.585 4.755 3.245 ;
        RECT 5.720 2.585 5.890 3.245 ;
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
        RECT 0.215 0.480 0.385 2.965 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 1.445 0.415 1.615 2.915 ;
        RECT 2.515 0.415 2.685 0.745 ;
        RECT 3.550 0.415 3.720 2.915 ;
        RECT 4.585 0.415 4.755 0.745 ;
        RECT 5.105 0.415 5.275 2.915 ;
        RECT 6.335 0.415 6.505 2.915 ;
        RECT 3.210 0.840 3.380 1.230 ;
        RECT 3.890 0.900 4.060 1.380 ;
        RECT 1.105 1.420 1.275 1.750 ;
        RECT 3.210 1.440 3.380 1.770 ;
        RECT 0.555 1.475 0.725 1.805 ;
        RECT 1.965 1.580 2.135 2.915 ;
        RECT 5.995 1.790 6.165 2.120 ;
        RECT 2.790 1.950 2.960 2.310 ;
        RECT 3.890 1.950 4.060 2.310 ;
      LAYER met1 ;
        RECT 2.455 0.440 4.815 0.670 ;
        RECT 3.150 0.810 5.335 1.040 ;
        RECT 3.830 1.180 6.565 1.410 ;
        RECT 0.495 1.550 2.195 1.780 ;
        RECT 3.150 1.550 6.565 1.780 ;
        RECT 1.385 1.920 3.020 2.150 ;
        RECT 3.830 1.920 6.225 2.150 ;
        RECT 1.905 2.290 3.780 2.520 ;
  END
END fira_hs333__lat_prn_x1
END LIBRARY
