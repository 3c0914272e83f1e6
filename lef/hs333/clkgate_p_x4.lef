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
        RECT 5.020 0.910 5.190 1.750 ;
        RECT 0.705 0.975 0.875 1.380 ;
        RECT 2.355 1.210 2.525 1.785 ;
        RECT 1.675 1.580 1.845 2.385 ;
      LAYER met1 ;
        RECT 0.645 1.180 2.585 1.410 ;
        RECT 1.615 1.550 5.250 1.780 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.255 1.515 1.425 2.120 ;
    END
  END GATE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 8.640 0.085 ;
        RECT 0.980 0.085 1.150 0.745 ;
        RECT 3.060 0.085 3.230 0.745 ;
        RECT 4.195 0.085 4.365 0.745 ;
        RECT 6.060 0.085 6.230 1.070 ;
        RECT 7.420 0.085 7.590 1.070 ;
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
        RECT 6.740 1.955 6.910 3.245 ;
        RECT 8.100 1.955 8.270 3.245 ;
        RECT 0.980 2.585 1.150 3.245 ;
        RECT 3.060 2.585 3.230 3.245 ;
        RECT 4.195 2.585 4.365 3.245 ;
        RECT 5.360 2.585 5.530 3.245 ;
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
        RECT 6.740 0.400 6.910 1.750 ;
        RECT 8.100 0.400 8.270 1.750 ;
        RECT 6.060 1.580 6.230 2.965 ;
        RECT 7.420 1.955 7.590 2.965 ;
      LAYER met1 ;
        RECT 6.000 1.550 8.330 1.780 ;
        RECT 6.000 2.290 7.650 2.520 ;
    END
  END GCLK
  OBS
      LAYER li1 ;
        RECT 0.365 0.415 0.535 2.975 ;
        RECT 2.015 0.415 2.185 2.915 ;
        RECT 3.675 0.415 3.845 2.915 ;
        RECT 5.360 0.415 5.530 2.120 ;
        RECT 1.675 0.840 1.845 1.230 ;
        RECT 2.785 0.915 2.955 1.380 ;
        RECT 4.470 1.210 4.640 1.780 ;
        RECT 6.400 1.210 6.570 1.545 ;
        RECT 7.080 1.210 7.250 1.545 ;
        RECT 7.760 1.210 7.930 1.545 ;
        RECT 5.720 1.475 5.890 2.120 ;
        RECT 3.335 1.950 3.505 2.280 ;
        RECT 4.745 1.950 4.915 2.915 ;
        RECT 2.355 2.055 2.525 2.860 ;
      LAYER met1 ;
        RECT 0.305 0.810 1.905 1.040 ;
        RECT 2.725 1.180 4.700 1.410 ;
        RECT 5.300 1.180 7.990 1.410 ;
        RECT 1.955 1.920 3.565 2.150 ;
        RECT 4.685 1.920 5.950 2.150 ;
        RECT 0.305 2.660 2.585 2.890 ;
  END
END fira_hs333__clkgate_p_x4
END LIBRARY
