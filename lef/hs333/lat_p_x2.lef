VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO fira_hs333__lat_p_x2
  CLASS CORE ;
  FOREIGN fira_hs333__lat_p_x2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 3.330 ;
  SYMMETRY X Y ;
  SITE fira_hs333_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.610 1.950 2.780 2.310 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.360 1.475 4.530 2.120 ;
    END
  END GATE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 6.240 0.085 ;
        RECT 0.815 0.085 0.985 0.745 ;
        RECT 2.885 0.085 3.055 0.745 ;
        RECT 4.635 0.085 4.805 0.745 ;
        RECT 5.865 0.085 6.035 0.810 ;
      LAYER met1 ;
        RECT 0.000 -0.245 6.240 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 6.240 1.370 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 6.430 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 5.865 1.955 6.035 3.245 ;
        RECT 0.815 2.585 0.985 3.245 ;
        RECT 2.885 2.585 3.055 3.245 ;
        RECT 4.635 2.585 4.805 3.245 ;
        RECT 0.000 3.245 6.240 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.085 6.240 3.575 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.250 0.480 5.420 2.965 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.200 0.415 0.370 2.915 ;
        RECT 1.850 0.415 2.020 2.915 ;
        RECT 3.500 0.415 3.670 2.915 ;
        RECT 4.020 0.415 4.190 2.915 ;
        RECT 2.190 0.840 2.360 1.230 ;
        RECT 1.090 0.975 1.260 1.380 ;
        RECT 4.910 1.050 5.080 1.380 ;
        RECT 5.590 1.210 5.760 1.540 ;
        RECT 3.160 1.420 3.330 1.750 ;
        RECT 2.190 1.440 2.360 1.770 ;
        RECT 1.510 1.515 1.680 1.845 ;
        RECT 0.540 1.790 0.710 2.120 ;
        RECT 1.510 2.055 1.680 2.490 ;
      LAYER met1 ;
        RECT 2.130 0.810 3.730 1.040 ;
        RECT 0.140 1.180 1.320 1.410 ;
        RECT 1.790 1.180 5.820 1.410 ;
        RECT 1.450 1.550 4.250 1.780 ;
        RECT 0.480 1.920 2.080 2.150 ;
        RECT 1.450 2.290 3.730 2.520 ;
  END
END fira_hs333__lat_p_x2
END LIBRARY
