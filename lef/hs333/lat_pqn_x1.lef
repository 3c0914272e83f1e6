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
        RECT 2.820 1.210 2.990 1.770 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.520 1.950 0.690 2.290 ;
    END
  END GATE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 6.720 0.085 ;
        RECT 0.795 0.085 0.965 0.745 ;
        RECT 2.545 0.085 2.715 0.745 ;
        RECT 4.615 0.085 4.785 0.745 ;
        RECT 6.365 0.085 6.535 0.810 ;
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
        RECT 5.750 1.955 5.920 3.245 ;
        RECT 0.795 2.585 0.965 3.245 ;
        RECT 2.545 2.585 2.715 3.245 ;
        RECT 4.615 2.585 4.785 3.245 ;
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
        RECT 1.930 0.480 2.100 2.965 ;
    END
  END Q
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.750 0.470 5.920 1.750 ;
        RECT 6.365 1.580 6.535 2.965 ;
      LAYER met1 ;
        RECT 5.690 1.550 6.595 1.780 ;
    END
  END Q_N
  OBS
      LAYER li1 ;
        RECT 0.180 0.415 0.350 2.915 ;
        RECT 1.410 0.415 1.580 2.915 ;
        RECT 3.580 0.415 3.750 2.915 ;
        RECT 5.230 0.415 5.400 2.915 ;
        RECT 3.240 0.840 3.410 1.230 ;
        RECT 4.340 0.935 4.510 1.380 ;
        RECT 6.090 1.080 6.260 1.410 ;
        RECT 1.070 1.420 1.240 1.750 ;
        RECT 2.270 1.475 2.440 2.120 ;
        RECT 3.920 1.475 4.090 1.805 ;
        RECT 4.890 1.475 5.060 2.120 ;
        RECT 3.240 1.580 3.410 2.345 ;
        RECT 3.920 2.055 4.090 2.490 ;
      LAYER met1 ;
        RECT 1.350 0.810 3.470 1.040 ;
        RECT 4.280 1.180 6.320 1.410 ;
        RECT 0.120 1.550 4.150 1.780 ;
        RECT 2.210 1.920 5.120 2.150 ;
        RECT 1.350 2.290 4.150 2.520 ;
  END
END fira_hs333__lat_pqn_x1
END LIBRARY
