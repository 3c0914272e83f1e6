VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO fira_hs333__clkgate_pl_x1
  CLASS CORE ;
  FOREIGN fira_hs333__clkgate_pl_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.600 BY 3.330 ;
  SYMMETRY X Y ;
  SITE fira_hs333_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.900 0.840 2.070 1.230 ;
        RECT 5.010 0.840 5.180 1.770 ;
        RECT 6.840 1.080 7.010 1.750 ;
        RECT 5.690 1.440 5.860 1.770 ;
      LAYER met1 ;
        RECT 1.840 0.810 5.240 1.040 ;
        RECT 4.950 1.550 7.070 1.780 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.290 1.210 6.460 1.950 ;
    END
  END GATE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 9.600 0.085 ;
        RECT 1.010 0.085 1.180 0.745 ;
        RECT 4.190 0.085 4.360 0.745 ;
        RECT 6.565 0.085 6.735 0.745 ;
      LAYER met1 ;
        RECT 0.000 -0.245 9.600 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 9.600 1.370 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 9.790 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 6.565 2.305 6.735 3.245 ;
        RECT 1.010 2.585 1.180 3.245 ;
        RECT 2.240 2.585 2.410 3.245 ;
        RECT 4.190 2.585 4.360 3.245 ;
        RECT 0.000 3.245 9.600 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.085 9.600 3.575 ;
    END
  END VPWR
  PIN GCLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.395 0.480 0.565 2.965 ;
    END
  END GCLK
  OBS
      LAYER li1 ;
        RECT 2.240 0.415 2.410 1.380 ;
        RECT 2.855 0.415 3.025 0.745 ;
        RECT 3.575 0.415 3.745 1.750 ;
        RECT 5.350 0.415 5.520 0.745 ;
        RECT 7.180 0.415 7.350 2.975 ;
        RECT 7.700 0.415 7.870 2.120 ;
        RECT 8.400 0.415 8.570 1.010 ;
        RECT 1.350 0.470 1.520 1.770 ;
        RECT 4.530 0.470 4.700 2.490 ;
        RECT 5.690 0.840 5.860 1.230 ;
        RECT 8.760 0.840 8.930 1.230 ;
        RECT 3.215 1.040 3.385 1.380 ;
        RECT 0.735 1.210 0.905 2.120 ;
        RECT 2.855 1.210 3.025 2.915 ;
        RECT 8.040 1.440 8.210 1.770 ;
        RECT 3.215 1.580 3.385 1.910 ;
        RECT 8.400 1.580 8.570 2.965 ;
        RECT 3.915 1.820 4.085 2.150 ;
        RECT 2.515 1.875 2.685 2.205 ;
        RECT 1.625 1.950 1.795 2.915 ;
        RECT 9.035 1.950 9.205 2.965 ;
        RECT 5.010 2.055 5.180 2.490 ;
        RECT 3.575 2.320 3.745 2.825 ;
        RECT 5.350 2.585 5.520 2.915 ;
      LAYER met1 ;
        RECT 1.290 0.440 4.760 0.670 ;
        RECT 5.290 0.440 8.630 0.670 ;
        RECT 5.630 0.810 7.410 1.040 ;
        RECT 8.340 0.810 8.990 1.040 ;
        RECT 0.675 1.180 2.470 1.410 ;
        RECT 2.795 1.180 3.445 1.410 ;
        RECT 3.155 1.550 3.805 1.780 ;
        RECT 7.980 1.550 8.630 1.780 ;
        RECT 0.675 1.920 1.855 2.150 ;
        RECT 2.455 1.920 9.265 2.150 ;
        RECT 3.515 2.290 4.760 2.520 ;
        RECT 4.950 2.290 7.410 2.520 ;
        RECT 5.290 2.660 8.630 2.890 ;
  END
END fira_hs333__clkgate_pl_x1
END LIBRARY
