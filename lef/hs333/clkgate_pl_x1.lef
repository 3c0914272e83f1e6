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
        RECT 7.670 0.935 7.840 1.380 ;
        RECT 4.850 1.080 5.020 1.410 ;
        RECT 6.535 1.210 6.705 1.950 ;
      LAYER met1 ;
        RECT 4.790 1.180 7.900 1.410 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.920 0.470 6.090 1.410 ;
    END
  END GATE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 9.600 0.085 ;
        RECT 0.185 0.085 0.355 0.745 ;
        RECT 3.930 0.085 4.100 0.745 ;
        RECT 6.260 0.085 6.430 0.745 ;
        RECT 8.625 0.085 8.795 0.745 ;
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
        RECT 6.260 2.305 6.430 3.245 ;
        RECT 0.185 2.585 0.355 3.245 ;
        RECT 3.410 2.585 3.580 3.245 ;
        RECT 7.395 2.585 7.565 3.245 ;
        RECT 8.625 2.585 8.795 3.245 ;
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
        RECT 9.240 0.480 9.410 2.965 ;
    END
  END GCLK
  OBS
      LAYER li1 ;
        RECT 0.865 0.415 1.035 1.380 ;
        RECT 1.500 0.415 1.670 0.745 ;
        RECT 2.115 0.415 2.285 1.380 ;
        RECT 2.795 0.415 2.965 2.965 ;
        RECT 3.410 0.415 3.580 0.745 ;
        RECT 5.125 0.415 5.295 0.745 ;
        RECT 6.875 0.415 7.045 2.975 ;
        RECT 7.395 0.415 7.565 0.745 ;
        RECT 2.455 0.470 2.625 1.785 ;
        RECT 8.010 0.470 8.180 2.915 ;
        RECT 1.775 0.915 1.945 1.750 ;
        RECT 3.135 0.915 3.305 1.750 ;
        RECT 4.205 0.975 4.375 1.380 ;
        RECT 1.225 1.055 1.395 1.385 ;
        RECT 3.685 1.210 3.855 2.120 ;
        RECT 8.900 1.420 9.070 1.750 ;
        RECT 8.350 1.475 8.520 2.120 ;
        RECT 0.865 1.580 1.035 2.915 ;
        RECT 4.545 1.580 4.715 2.915 ;
        RECT 5.400 1.580 5.570 1.950 ;
        RECT 0.525 1.875 0.695 2.490 ;
        RECT 1.500 1.950 1.670 2.825 ;
        RECT 2.115 1.955 2.285 2.965 ;
        RECT 4.205 2.055 4.375 2.490 ;
        RECT 5.125 2.205 5.295 2.875 ;
        RECT 5.645 2.205 5.815 2.875 ;
      LAYER met1 ;
        RECT 0.805 0.440 1.730 0.670 ;
        RECT 2.395 0.440 5.355 0.670 ;
        RECT 7.335 0.440 8.240 0.670 ;
        RECT 0.805 1.180 1.455 1.410 ;
        RECT 2.055 1.180 4.435 1.410 ;
        RECT 0.805 1.550 2.005 1.780 ;
        RECT 3.075 1.550 4.775 1.780 ;
        RECT 5.340 1.550 7.105 1.780 ;
        RECT 7.950 1.550 9.130 1.780 ;
        RECT 1.440 1.920 8.580 2.150 ;
        RECT 0.465 2.290 3.025 2.520 ;
        RECT 4.145 2.290 7.105 2.520 ;
        RECT 2.055 2.660 4.775 2.890 ;
        RECT 5.065 2.660 5.875 2.890 ;
  END
END fira_hs333__clkgate_pl_x1
END LIBRARY
