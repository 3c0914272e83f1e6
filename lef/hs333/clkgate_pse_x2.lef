VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO fira_hs333__clkgate_pse_x2
  CLASS CORE ;
  FOREIGN fira_hs333__clkgate_pse_x2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.120 BY 3.330 ;
  SYMMETRY X Y ;
  SITE fira_hs333_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.375 1.790 4.545 2.120 ;
        RECT 3.240 1.835 3.410 2.165 ;
        RECT 7.225 1.950 7.395 2.280 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.925 1.250 5.095 1.580 ;
    END
  END GATE
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.475 2.055 5.645 2.385 ;
    END
  END SCE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 9.120 0.085 ;
        RECT 1.055 0.085 1.225 0.745 ;
        RECT 2.285 0.085 2.455 0.745 ;
        RECT 4.650 0.085 4.820 0.745 ;
        RECT 5.750 0.085 5.920 0.745 ;
        RECT 8.020 0.085 8.190 0.745 ;
      LAYER met1 ;
        RECT 0.000 -0.245 9.120 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 9.120 1.370 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 9.310 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.055 2.585 1.225 3.245 ;
        RECT 2.285 2.585 2.455 3.245 ;
        RECT 3.515 2.585 3.685 3.245 ;
        RECT 4.650 2.585 4.820 3.245 ;
        RECT 8.570 2.585 8.740 3.245 ;
        RECT 0.000 3.245 9.120 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.085 9.120 3.575 ;
    END
  END VPWR
  PIN GCLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.670 0.480 1.840 2.965 ;
    END
  END GCLK
  OBS
      LAYER li1 ;
        RECT 0.375 0.415 0.545 2.915 ;
        RECT 3.515 0.415 3.685 0.745 ;
        RECT 4.035 0.415 4.205 2.975 ;
        RECT 5.200 0.415 5.370 0.745 ;
        RECT 6.270 0.415 6.440 0.745 ;
        RECT 6.885 0.415 7.055 2.915 ;
        RECT 7.500 0.415 7.670 0.745 ;
        RECT 8.570 0.415 8.740 0.745 ;
        RECT 2.900 0.470 3.070 2.915 ;
        RECT 0.715 0.840 0.885 1.360 ;
        RECT 2.560 1.210 2.730 1.540 ;
        RECT 8.295 1.210 8.465 1.540 ;
        RECT 6.545 1.410 6.715 1.750 ;
        RECT 1.330 1.470 1.500 1.800 ;
        RECT 2.010 1.470 2.180 1.800 ;
        RECT 6.270 2.320 6.440 2.915 ;
        RECT 8.020 2.320 8.190 2.915 ;
        RECT 5.750 2.585 5.920 2.915 ;
        RECT 7.500 2.585 7.670 2.915 ;
      LAYER met1 ;
        RECT 2.840 0.440 3.745 0.670 ;
        RECT 5.140 0.440 6.500 0.670 ;
        RECT 7.440 0.440 8.800 0.670 ;
        RECT 0.655 0.810 7.115 1.040 ;
        RECT 0.315 1.180 8.525 1.410 ;
        RECT 1.270 1.550 3.130 1.780 ;
        RECT 3.975 1.550 6.775 1.780 ;
        RECT 3.180 1.920 7.455 2.150 ;
        RECT 6.210 2.290 8.250 2.520 ;
        RECT 5.690 2.660 7.730 2.890 ;
  END
END fira_hs333__clkgate_pse_x2
END LIBRARY
