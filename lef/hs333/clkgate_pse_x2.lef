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
        RECT 3.175 1.790 3.345 2.120 ;
        RECT 7.290 1.820 7.460 2.150 ;
        RECT 4.310 1.835 4.480 2.165 ;
      LAYER met1 ;
        RECT 3.115 1.920 7.520 2.150 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.925 1.295 5.095 2.860 ;
    END
  END GATE
  PIN SCE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.475 2.055 5.645 2.860 ;
    END
  END SCE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 9.120 0.085 ;
        RECT 0.990 0.085 1.160 0.745 ;
        RECT 2.220 0.085 2.390 0.745 ;
        RECT 4.585 0.085 4.755 0.745 ;
        RECT 5.815 0.085 5.985 0.745 ;
        RECT 8.085 0.085 8.255 0.745 ;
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
        RECT 0.990 2.585 1.160 3.245 ;
        RECT 2.220 2.585 2.390 3.245 ;
        RECT 3.450 2.585 3.620 3.245 ;
        RECT 4.585 2.585 4.755 3.245 ;
        RECT 8.635 2.585 8.805 3.245 ;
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
        RECT 1.605 0.480 1.775 2.965 ;
    END
  END GCLK
  OBS
      LAYER li1 ;
        RECT 0.310 0.415 0.480 2.915 ;
        RECT 3.450 0.415 3.620 0.745 ;
        RECT 3.970 0.415 4.140 2.975 ;
        RECT 5.200 0.415 5.370 0.745 ;
        RECT 6.335 0.415 6.505 0.745 ;
        RECT 6.950 0.415 7.120 2.915 ;
        RECT 7.565 0.415 7.735 0.745 ;
        RECT 8.635 0.415 8.805 0.745 ;
        RECT 2.835 0.470 3.005 2.915 ;
        RECT 0.650 0.840 0.820 1.360 ;
        RECT 2.495 1.210 2.665 1.540 ;
        RECT 8.360 1.210 8.530 1.540 ;
        RECT 6.610 1.280 6.780 1.750 ;
        RECT 1.265 1.420 1.435 1.750 ;
        RECT 1.945 1.420 2.115 1.750 ;
        RECT 5.815 2.320 5.985 2.915 ;
        RECT 7.565 2.320 7.735 2.915 ;
        RECT 6.335 2.585 6.505 2.915 ;
        RECT 8.085 2.585 8.255 2.915 ;
      LAYER met1 ;
        RECT 2.775 0.440 3.680 0.670 ;
        RECT 5.140 0.440 6.565 0.670 ;
        RECT 7.505 0.440 8.865 0.670 ;
        RECT 0.590 0.810 7.180 1.040 ;
        RECT 0.250 1.180 8.590 1.410 ;
        RECT 1.205 1.550 3.065 1.780 ;
        RECT 3.910 1.550 6.840 1.780 ;
        RECT 5.755 2.290 7.795 2.520 ;
        RECT 6.275 2.660 8.315 2.890 ;
  END
END fira_hs333__clkgate_pse_x2
END LIBRARY
