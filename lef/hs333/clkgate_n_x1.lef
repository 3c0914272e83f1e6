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
        RECT 4.525 1.440 4.695 1.770 ;
        RECT 1.190 1.475 1.360 1.805 ;
        RECT 3.845 1.515 4.015 1.845 ;
        RECT 2.875 1.580 3.045 1.910 ;
      LAYER met1 ;
        RECT 1.130 1.550 4.755 1.780 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 3.425 0.975 3.595 2.120 ;
    END
  END GATE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 6.240 0.085 ;
        RECT 0.915 0.085 1.085 0.745 ;
        RECT 2.015 0.085 2.185 0.745 ;
        RECT 3.150 0.085 3.320 0.745 ;
        RECT 5.220 0.085 5.390 0.745 ;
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
        RECT 0.915 2.305 1.085 3.245 ;
        RECT 3.150 2.585 3.320 3.245 ;
        RECT 5.220 2.585 5.390 3.245 ;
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
        RECT 0.235 0.480 0.405 2.965 ;
    END
  END GCLK
  OBS
      LAYER li1 ;
        RECT 1.465 0.415 1.635 0.745 ;
        RECT 2.535 0.415 2.705 2.975 ;
        RECT 4.185 0.415 4.355 2.915 ;
        RECT 5.835 0.415 6.005 2.915 ;
        RECT 0.575 0.470 0.745 2.120 ;
        RECT 4.525 0.840 4.695 1.230 ;
        RECT 1.740 0.935 1.910 1.380 ;
        RECT 5.495 1.210 5.665 1.540 ;
        RECT 2.015 1.950 2.185 2.975 ;
        RECT 4.945 1.950 5.115 2.310 ;
        RECT 3.845 2.055 4.015 2.490 ;
      LAYER met1 ;
        RECT 0.515 0.440 1.695 0.670 ;
        RECT 2.475 0.810 4.755 1.040 ;
        RECT 1.680 1.180 5.725 1.410 ;
        RECT 0.515 1.920 2.245 2.150 ;
        RECT 4.885 1.920 6.065 2.150 ;
        RECT 2.475 2.290 4.075 2.520 ;
  END
END fira_hs333__clkgate_n_x1
END LIBRARY
