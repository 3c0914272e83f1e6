VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO fira_hs333__clkgate_p_x4
  CLASS CORE ;
  FOREIGN fira_hs333__clkgate_p_x4 ;
  ORIGIN 0.000 0.000 ;
  SIZE 8.640 BY 3.330 ;
  SYMMETRY X Y ;
  SITE fira_hs333_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.015 0.900 5.185 1.750 ;
        RECT 0.710 0.975 0.880 1.750 ;
        RECT 2.360 1.515 2.530 1.845 ;
        RECT 1.680 1.580 1.850 2.385 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.260 1.515 1.430 1.845 ;
    END
  END GATE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 8.640 0.085 ;
        RECT 0.985 0.085 1.155 0.745 ;
        RECT 3.055 0.085 3.225 0.745 ;
        RECT 4.190 0.085 4.360 0.745 ;
        RECT 6.055 0.085 6.225 1.070 ;
        RECT 7.415 0.085 7.585 1.070 ;
      LAYER met1 ;
        RECT 0.000 -0.245 8.640 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 8.640 1.370 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 8.830 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 6.735 1.955 6.905 3.245 ;
        RECT 8.095 1.955 8.265 3.245 ;
        RECT 0.985 2.585 1.155 3.245 ;
        RECT 3.055 2.585 3.225 3.245 ;
        RECT 4.190 2.585 4.360 3.245 ;
        RECT 5.355 2.585 5.525 3.245 ;
        RECT 0.000 3.245 8.640 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.085 8.640 3.575 ;
    END
  END VPWR
  PIN GCLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.735 0.400 6.905 1.750 ;
        RECT 8.095 0.400 8.265 1.750 ;
        RECT 6.055 1.580 6.225 2.965 ;
        RECT 7.415 1.955 7.585 2.965 ;
    END
  END GCLK
  OBS
      LAYER li1 ;
        RECT 0.370 0.415 0.540 2.975 ;
        RECT 2.020 0.415 2.190 2.915 ;
        RECT 3.670 0.415 3.840 2.915 ;
        RECT 5.355 0.415 5.525 2.120 ;
        RECT 1.680 0.840 1.850 1.230 ;
        RECT 2.780 0.975 2.950 1.380 ;
        RECT 4.465 1.210 4.635 1.770 ;
        RECT 6.395 1.210 6.565 1.545 ;
        RECT 7.075 1.210 7.245 1.545 ;
        RECT 7.755 1.210 7.925 1.545 ;
        RECT 5.715 1.475 5.885 2.120 ;
        RECT 3.330 1.950 3.500 2.280 ;
        RECT 4.740 1.950 4.910 2.915 ;
        RECT 2.360 2.055 2.530 2.490 ;
      LAYER met1 ;
        RECT 0.310 0.810 1.910 1.040 ;
        RECT 2.720 1.180 4.695 1.410 ;
        RECT 5.295 1.180 7.985 1.410 ;
        RECT 0.650 1.550 5.245 1.780 ;
        RECT 5.995 1.550 8.325 1.780 ;
        RECT 1.960 1.920 3.560 2.150 ;
        RECT 4.680 1.920 5.945 2.150 ;
        RECT 0.310 2.290 2.590 2.520 ;
        RECT 5.995 2.290 7.645 2.520 ;
  END
END fira_hs333__clkgate_p_x4
END LIBRARY
