VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO fira_hs333__clkgate_n_x1
  CLASS CORE ;
  FOREIGN fira_hs333__clkgate_n_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 3.330 ;
  SYMMETRY X Y ;
  SITE fira_hs333_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.085 1.295 1.255 2.120 ;
        RECT 4.550 1.440 4.720 2.120 ;
        RECT 3.870 1.515 4.040 1.845 ;
        RECT 2.900 1.835 3.070 2.165 ;
      LAYER met1 ;
        RECT 3.810 1.550 4.780 1.780 ;
        RECT 1.025 1.920 4.780 2.150 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.450 0.975 3.620 1.380 ;
    END
  END GATE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 6.240 0.085 ;
        RECT 0.810 0.085 0.980 0.745 ;
        RECT 2.040 0.085 2.210 0.745 ;
        RECT 3.175 0.085 3.345 0.745 ;
        RECT 5.255 0.085 5.425 0.745 ;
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
        RECT 0.810 2.305 0.980 3.245 ;
        RECT 3.175 2.585 3.345 3.245 ;
        RECT 5.255 2.585 5.425 3.245 ;
        RECT 0.000 3.245 6.240 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.085 6.240 3.575 ;
    END
  END VPWR
  PIN GCLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.195 0.480 0.365 2.965 ;
    END
  END GCLK
  OBS
      LAYER li1 ;
        RECT 1.425 0.415 1.595 1.380 ;
        RECT 2.560 0.415 2.730 2.975 ;
        RECT 4.210 0.415 4.380 2.915 ;
        RECT 5.870 0.415 6.040 2.915 ;
        RECT 4.550 0.470 4.720 1.230 ;
        RECT 5.530 1.050 5.700 1.380 ;
        RECT 0.535 1.210 0.705 1.540 ;
        RECT 2.040 1.210 2.210 2.975 ;
        RECT 1.700 1.835 1.870 2.490 ;
        RECT 4.980 1.950 5.150 2.310 ;
        RECT 3.870 2.055 4.040 2.860 ;
      LAYER met1 ;
        RECT 2.500 0.440 4.780 0.670 ;
        RECT 0.475 1.180 2.270 1.410 ;
        RECT 4.150 1.180 5.760 1.410 ;
        RECT 4.920 1.920 6.100 2.150 ;
        RECT 1.640 2.290 4.440 2.520 ;
        RECT 2.500 2.660 4.100 2.890 ;
  END
END fira_hs333__clkgate_n_x1
END LIBRARY
