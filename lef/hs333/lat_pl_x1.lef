VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO fira_hs333__lat_pl_x1
  CLASS CORE ;
  FOREIGN fira_hs333__lat_pl_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.200 BY 3.330 ;
  SYMMETRY X Y ;
  SITE fira_hs333_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.660 0.975 4.830 1.380 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.560 1.440 3.730 1.770 ;
        RECT 4.240 1.515 4.410 1.845 ;
        RECT 5.210 1.580 5.380 1.910 ;
      LAYER met1 ;
        RECT 3.500 1.550 5.440 1.780 ;
    END
  END GATE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 7.200 0.085 ;
        RECT 0.840 0.085 1.010 0.810 ;
        RECT 2.790 0.085 2.960 0.745 ;
        RECT 4.935 0.085 5.105 0.745 ;
      LAYER met1 ;
        RECT 0.000 -0.245 7.200 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 7.200 1.370 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 7.390 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.840 2.585 1.010 3.245 ;
        RECT 2.790 2.585 2.960 3.245 ;
        RECT 4.935 2.585 5.105 3.245 ;
        RECT 0.000 3.245 7.200 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.085 7.200 3.575 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.225 0.480 0.395 2.965 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 1.455 0.415 1.625 1.010 ;
        RECT 2.175 0.415 2.345 2.120 ;
        RECT 3.900 0.415 4.070 2.915 ;
        RECT 5.550 0.415 5.720 0.745 ;
        RECT 6.185 0.415 6.355 1.380 ;
        RECT 6.800 0.415 6.970 2.490 ;
        RECT 3.130 0.840 3.300 2.490 ;
        RECT 3.560 0.840 3.730 1.230 ;
        RECT 5.825 1.040 5.995 1.380 ;
        RECT 1.455 1.210 1.625 2.915 ;
        RECT 1.815 1.210 1.985 1.540 ;
        RECT 2.515 1.210 2.685 1.750 ;
        RECT 1.115 1.280 1.285 1.750 ;
        RECT 0.565 1.475 0.735 1.805 ;
        RECT 1.815 1.820 1.985 2.150 ;
        RECT 6.460 1.820 6.630 2.150 ;
        RECT 5.550 1.950 5.720 2.915 ;
        RECT 4.240 2.055 4.410 2.490 ;
        RECT 2.175 2.320 2.345 2.825 ;
        RECT 6.185 2.320 6.355 2.825 ;
      LAYER met1 ;
        RECT 5.490 0.440 6.415 0.670 ;
        RECT 1.395 0.810 3.360 1.040 ;
        RECT 3.500 0.810 7.030 1.040 ;
        RECT 1.395 1.180 2.045 1.410 ;
        RECT 2.455 1.180 4.130 1.410 ;
        RECT 5.765 1.180 6.415 1.410 ;
        RECT 0.505 1.550 2.745 1.780 ;
        RECT 1.755 1.920 2.405 2.150 ;
        RECT 5.490 1.920 6.690 2.150 ;
        RECT 2.115 2.290 3.360 2.520 ;
        RECT 4.180 2.290 7.030 2.520 ;
  END
END fira_hs333__lat_pl_x1
END LIBRARY
