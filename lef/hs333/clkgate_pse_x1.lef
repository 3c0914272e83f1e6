VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO fira_hs333__clkgate_pse_x1
  CLASS CORE ;
  FOREIGN fira_hs333__clkgate_pse_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 7.680 BY 3.330 ;
  SYMMETRY X Y ;
  SITE fira_hs333_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.845 1.440 7.015 1.770 ;
        RECT 1.210 1.475 1.380 1.805 ;
        RECT 6.165 1.515 6.335 1.845 ;
        RECT 2.345 1.580 2.515 1.910 ;
      LAYER met1 ;
        RECT 1.150 1.550 7.075 1.780 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.510 1.950 3.680 2.385 ;
    END
  END GATE
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.060 1.515 4.230 2.120 ;
    END
  END SCE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 7.680 0.085 ;
        RECT 0.935 0.085 1.105 0.745 ;
        RECT 3.235 0.085 3.405 0.745 ;
        RECT 4.335 0.085 4.505 0.745 ;
        RECT 5.470 0.085 5.640 0.745 ;
      LAYER met1 ;
        RECT 0.000 -0.245 7.680 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 7.680 1.370 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 7.870 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.935 2.305 1.105 3.245 ;
        RECT 2.070 2.585 2.240 3.245 ;
        RECT 3.235 2.585 3.405 3.245 ;
        RECT 5.470 2.585 5.640 3.245 ;
        RECT 0.000 3.245 7.680 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.085 7.680 3.575 ;
    END
  END VPWR
  PIN GCLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.320 0.470 0.490 2.965 ;
    END
  END GCLK
  OBS
      LAYER li1 ;
        RECT 1.550 0.415 1.720 2.975 ;
        RECT 2.070 0.415 2.240 1.380 ;
        RECT 3.785 0.415 3.955 0.745 ;
        RECT 4.855 0.415 5.025 2.915 ;
        RECT 6.505 0.415 6.675 2.915 ;
        RECT 7.185 0.415 7.355 0.745 ;
        RECT 6.845 0.840 7.015 1.230 ;
        RECT 5.745 0.975 5.915 1.380 ;
        RECT 2.960 1.040 3.130 1.380 ;
        RECT 0.660 1.210 0.830 2.120 ;
        RECT 2.685 1.950 2.855 2.915 ;
        RECT 5.195 1.950 5.365 2.280 ;
        RECT 6.165 2.055 6.335 2.490 ;
        RECT 4.335 2.585 4.505 2.915 ;
        RECT 7.185 2.585 7.355 2.915 ;
      LAYER met1 ;
        RECT 3.725 0.440 7.415 0.670 ;
        RECT 1.490 0.810 7.075 1.040 ;
        RECT 0.600 1.180 2.300 1.410 ;
        RECT 2.900 1.180 5.975 1.410 ;
        RECT 0.600 1.920 2.915 2.150 ;
        RECT 5.135 1.920 6.735 2.150 ;
        RECT 1.490 2.290 6.395 2.520 ;
        RECT 4.275 2.660 7.415 2.890 ;
  END
END fira_hs333__clkgate_pse_x1
END LIBRARY
