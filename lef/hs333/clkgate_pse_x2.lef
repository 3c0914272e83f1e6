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
        RECT 3.110 0.910 3.280 1.380 ;
        RECT 4.310 0.975 4.480 1.380 ;
        RECT 7.225 1.050 7.395 1.380 ;
      LAYER met1 ;
        RECT 3.050 1.180 7.455 1.410 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.860 1.515 5.030 2.120 ;
    END
  END GATE
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.410 1.950 5.580 2.385 ;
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
        RECT 4.585 0.085 4.755 0.745 ;
        RECT 5.685 0.085 5.855 0.745 ;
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
        RECT 3.450 2.585 3.620 3.245 ;
        RECT 4.585 2.585 4.755 3.245 ;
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
        RECT 1.670 0.470 1.840 2.965 ;
    END
  END GCLK
  OBS
      LAYER li1 ;
        RECT 0.375 0.415 0.545 2.915 ;
        RECT 3.450 0.415 3.620 2.120 ;
        RECT 3.970 0.415 4.140 2.975 ;
        RECT 5.135 0.415 5.305 0.745 ;
        RECT 6.205 0.415 6.375 0.745 ;
        RECT 6.885 0.415 7.055 2.915 ;
        RECT 7.500 0.415 7.670 0.745 ;
        RECT 8.570 0.415 8.740 0.745 ;
        RECT 0.715 0.840 0.885 1.360 ;
        RECT 8.295 1.420 8.465 1.750 ;
        RECT 2.560 1.450 2.730 1.780 ;
        RECT 1.330 1.475 1.500 2.120 ;
        RECT 2.010 1.475 2.180 2.120 ;
        RECT 2.835 1.950 3.005 2.915 ;
        RECT 6.205 1.950 6.375 2.915 ;
        RECT 8.020 1.950 8.190 2.915 ;
        RECT 6.545 2.055 6.715 2.490 ;
        RECT 5.685 2.585 5.855 2.915 ;
        RECT 7.500 2.585 7.670 2.915 ;
      LAYER met1 ;
        RECT 5.075 0.440 6.435 0.670 ;
        RECT 7.440 0.440 8.800 0.670 ;
        RECT 0.655 0.810 7.115 1.040 ;
        RECT 0.315 1.550 8.525 1.780 ;
        RECT 1.270 1.920 3.680 2.150 ;
        RECT 6.145 1.920 8.250 2.150 ;
        RECT 3.910 2.290 6.775 2.520 ;
        RECT 5.625 2.660 7.730 2.890 ;
  END
END fira_hs333__clkgate_pse_x2
END LIBRARY
