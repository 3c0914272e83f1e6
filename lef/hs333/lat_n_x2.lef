VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO fira_hs333__lat_n_x2
  CLASS CORE ;
  FOREIGN fira_hs333__lat_n_x2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 3.330 ;
  SYMMETRY X Y ;
  SITE fira_hs333_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.840 0.915 4.010 1.380 ;
    END
  END D
  PIN GATE_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.590 1.210 5.760 1.540 ;
    END
  END GATE_N
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 6.240 0.085 ;
        RECT 0.815 0.085 0.985 0.745 ;
        RECT 2.045 0.085 2.215 0.745 ;
        RECT 4.115 0.085 4.285 0.745 ;
        RECT 5.865 0.085 6.035 0.745 ;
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
        RECT 0.815 2.585 0.985 3.245 ;
        RECT 2.045 2.585 2.215 3.245 ;
        RECT 4.115 2.585 4.285 3.245 ;
        RECT 5.865 2.585 6.035 3.245 ;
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
        RECT 1.430 0.470 1.600 2.965 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.200 0.415 0.370 2.915 ;
        RECT 3.080 0.415 3.250 2.915 ;
        RECT 4.730 0.415 4.900 2.915 ;
        RECT 5.250 0.415 5.420 2.915 ;
        RECT 2.740 0.840 2.910 1.230 ;
        RECT 1.090 1.050 1.260 1.380 ;
        RECT 0.540 1.210 0.710 1.540 ;
        RECT 1.770 1.210 1.940 1.540 ;
        RECT 2.320 1.440 2.490 1.770 ;
        RECT 3.420 1.455 3.590 1.785 ;
        RECT 2.740 1.950 2.910 2.325 ;
        RECT 4.390 1.950 4.560 2.280 ;
        RECT 3.420 2.055 3.590 2.490 ;
      LAYER met1 ;
        RECT 2.680 0.810 4.960 1.040 ;
        RECT 0.480 1.180 3.310 1.410 ;
        RECT 0.140 1.550 2.550 1.780 ;
        RECT 3.360 1.550 5.480 1.780 ;
        RECT 2.680 1.920 5.480 2.150 ;
        RECT 3.360 2.290 4.960 2.520 ;
  END
END fira_hs333__lat_n_x2
END LIBRARY
