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
        RECT 6.265 0.900 6.435 1.750 ;
        RECT 1.180 1.420 1.350 1.750 ;
        RECT 6.945 1.440 7.115 1.770 ;
        RECT 2.315 1.580 2.485 1.910 ;
      LAYER met1 ;
        RECT 1.120 1.550 7.175 1.780 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.480 2.055 3.650 2.860 ;
    END
  END GATE
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.030 1.515 4.200 2.860 ;
    END
  END SCE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 7.680 0.085 ;
        RECT 0.905 0.085 1.075 0.745 ;
        RECT 3.140 0.085 3.310 0.745 ;
        RECT 4.370 0.085 4.540 0.745 ;
        RECT 5.570 0.085 5.740 0.745 ;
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
        RECT 0.905 2.305 1.075 3.245 ;
        RECT 2.040 2.585 2.210 3.245 ;
        RECT 3.140 2.585 3.310 3.245 ;
        RECT 5.570 2.585 5.740 3.245 ;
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
        RECT 0.225 0.470 0.395 2.965 ;
    END
  END GCLK
  OBS
      LAYER li1 ;
        RECT 1.520 0.415 1.690 2.975 ;
        RECT 2.040 0.415 2.210 1.380 ;
        RECT 3.755 0.415 3.925 0.745 ;
        RECT 4.890 0.415 5.060 2.915 ;
        RECT 6.605 0.415 6.775 2.915 ;
        RECT 7.285 0.415 7.455 0.745 ;
        RECT 6.945 0.840 7.115 1.230 ;
        RECT 2.865 1.040 3.035 1.380 ;
        RECT 0.565 1.210 0.735 2.490 ;
        RECT 5.845 1.210 6.015 1.770 ;
        RECT 6.265 1.950 6.435 2.310 ;
        RECT 5.230 2.055 5.400 2.860 ;
        RECT 2.590 2.320 2.760 2.915 ;
        RECT 4.370 2.320 4.540 2.915 ;
        RECT 7.285 2.320 7.455 2.915 ;
      LAYER met1 ;
        RECT 3.695 0.440 7.515 0.670 ;
        RECT 1.460 0.810 7.175 1.040 ;
        RECT 0.505 1.180 2.270 1.410 ;
        RECT 2.805 1.180 6.075 1.410 ;
        RECT 1.460 1.920 6.495 2.150 ;
        RECT 0.505 2.290 2.820 2.520 ;
        RECT 4.310 2.290 7.515 2.520 ;
        RECT 5.170 2.660 6.835 2.890 ;
  END
END fira_hs333__clkgate_pse_x1
END LIBRARY
