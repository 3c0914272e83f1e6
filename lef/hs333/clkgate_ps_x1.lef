VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO fira_hs333__clkgate_ps_x1
  CLASS CORE ;
  FOREIGN fira_hs333__clkgate_ps_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 13.920 BY 3.330 ;
  SYMMETRY X Y ;
  SITE fira_hs333_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.915 0.840 5.085 1.750 ;
        RECT 7.475 0.840 7.645 1.360 ;
        RECT 4.075 0.915 4.245 1.750 ;
        RECT 0.935 1.040 1.105 1.750 ;
        RECT 0.515 1.580 0.685 1.910 ;
        RECT 4.495 1.580 4.665 1.910 ;
        RECT 7.055 1.580 7.225 1.910 ;
      LAYER met1 ;
        RECT 4.855 0.810 7.705 1.040 ;
        RECT 0.455 1.550 7.285 1.780 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.905 0.470 2.075 2.120 ;
        RECT 1.485 1.805 1.655 2.135 ;
      LAYER met1 ;
        RECT 1.425 1.920 2.135 2.150 ;
    END
  END GATE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 13.920 0.085 ;
        RECT 1.210 0.085 1.380 0.745 ;
        RECT 6.260 0.085 6.430 0.745 ;
        RECT 9.430 0.085 9.600 0.810 ;
        RECT 10.400 0.085 10.570 0.745 ;
        RECT 12.540 0.085 12.710 0.745 ;
      LAYER met1 ;
        RECT 0.000 -0.245 13.920 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 13.920 1.370 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 14.110 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.210 2.305 1.380 3.245 ;
        RECT 6.260 2.585 6.430 3.245 ;
        RECT 6.780 2.585 6.950 3.245 ;
        RECT 9.430 2.585 9.600 3.245 ;
        RECT 11.470 2.585 11.640 3.245 ;
        RECT 0.000 3.245 13.920 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.085 13.920 3.575 ;
    END
  END VPWR
  PIN GCLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.335 0.480 8.505 2.965 ;
    END
  END GCLK
  OBS
      LAYER li1 ;
        RECT 0.175 0.415 0.345 2.975 ;
        RECT 3.250 0.415 3.420 0.745 ;
        RECT 4.095 0.415 4.265 0.745 ;
        RECT 6.780 0.415 6.950 0.745 ;
        RECT 7.815 0.415 7.985 2.915 ;
        RECT 10.950 0.415 11.120 1.010 ;
        RECT 11.470 0.415 11.640 1.750 ;
        RECT 12.020 0.415 12.190 1.010 ;
        RECT 13.575 0.415 13.745 0.745 ;
        RECT 3.735 0.470 3.905 2.915 ;
        RECT 2.975 0.915 3.145 1.380 ;
        RECT 5.985 0.915 6.155 1.380 ;
        RECT 12.880 0.915 13.050 1.380 ;
        RECT 10.125 0.935 10.295 1.380 ;
        RECT 2.325 1.210 2.495 1.785 ;
        RECT 3.395 1.210 3.565 1.785 ;
        RECT 5.565 1.210 5.735 1.785 ;
        RECT 13.300 1.210 13.470 1.785 ;
        RECT 8.675 1.475 8.845 2.490 ;
        RECT 9.155 1.475 9.325 1.805 ;
        RECT 9.705 1.475 9.875 1.805 ;
        RECT 12.540 1.580 12.710 2.915 ;
        RECT 10.675 1.820 10.845 2.150 ;
        RECT 11.745 1.950 11.915 2.280 ;
        RECT 12.880 1.950 13.050 2.325 ;
        RECT 2.180 2.305 2.350 2.975 ;
        RECT 4.770 2.305 4.940 2.975 ;
        RECT 10.400 2.320 10.570 2.915 ;
        RECT 2.700 2.585 2.870 2.915 ;
        RECT 5.290 2.585 5.460 2.915 ;
        RECT 12.020 2.585 12.190 2.915 ;
        RECT 13.155 2.585 13.325 2.915 ;
      LAYER met1 ;
        RECT 3.190 0.440 4.325 0.670 ;
        RECT 6.720 0.440 13.805 0.670 ;
        RECT 10.890 0.810 12.250 1.040 ;
        RECT 0.115 1.180 3.625 1.410 ;
        RECT 5.505 1.180 13.530 1.410 ;
        RECT 7.755 1.550 9.385 1.780 ;
        RECT 9.645 1.550 12.770 1.780 ;
        RECT 3.675 1.920 13.110 2.150 ;
        RECT 2.120 2.290 5.000 2.520 ;
        RECT 8.615 2.290 10.630 2.520 ;
        RECT 2.640 2.660 5.520 2.890 ;
        RECT 11.960 2.660 13.385 2.890 ;
  END
END fira_hs333__clkgate_ps_x1
END LIBRARY
