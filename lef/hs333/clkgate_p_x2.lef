VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO fira_hs333__clkgate_p_x2
  CLASS CORE ;
  FOREIGN fira_hs333__clkgate_p_x2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.200 BY 3.330 ;
  SYMMETRY X Y ;
  SITE fira_hs333_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.880 0.470 2.050 1.750 ;
        RECT 4.050 1.515 4.220 1.845 ;
        RECT 3.080 1.580 3.250 1.910 ;
        RECT 4.730 1.580 4.900 2.385 ;
      LAYER met1 ;
        RECT 1.820 1.550 4.960 1.780 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.150 1.210 5.320 1.770 ;
    END
  END GATE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 7.200 0.085 ;
        RECT 1.055 0.085 1.225 0.745 ;
        RECT 3.355 0.085 3.525 0.745 ;
        RECT 5.425 0.085 5.595 0.745 ;
        RECT 6.655 0.085 6.825 0.810 ;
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
        RECT 6.655 1.955 6.825 3.245 ;
        RECT 1.055 2.585 1.225 3.245 ;
        RECT 2.220 2.585 2.390 3.245 ;
        RECT 3.355 2.585 3.525 3.245 ;
        RECT 5.425 2.585 5.595 3.245 ;
        RECT 0.000 3.245 7.200 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.085 7.200 3.575 ;
    END
  END VPWR
  PIN GCLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.040 0.480 6.210 2.965 ;
    END
  END GCLK
  OBS
      LAYER li1 ;
        RECT 0.375 0.415 0.545 2.915 ;
        RECT 2.220 0.415 2.390 2.120 ;
        RECT 2.740 0.415 2.910 2.975 ;
        RECT 4.390 0.415 4.560 2.915 ;
        RECT 4.730 0.840 4.900 1.230 ;
        RECT 3.630 0.975 3.800 1.380 ;
        RECT 1.330 1.210 1.500 1.770 ;
        RECT 6.380 1.420 6.550 1.750 ;
        RECT 5.700 1.475 5.870 2.120 ;
        RECT 1.605 1.950 1.775 2.915 ;
        RECT 0.715 2.055 0.885 2.490 ;
        RECT 4.050 2.055 4.220 2.860 ;
      LAYER met1 ;
        RECT 2.680 0.810 4.960 1.040 ;
        RECT 0.315 1.180 3.860 1.410 ;
        RECT 5.640 1.550 6.610 1.780 ;
        RECT 1.545 1.920 5.930 2.150 ;
        RECT 0.655 2.290 4.620 2.520 ;
        RECT 2.680 2.660 4.280 2.890 ;
  END
END fira_hs333__clkgate_p_x2
END LIBRARY
