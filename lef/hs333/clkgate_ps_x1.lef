VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO fira_hs333__clkgate_ps_x1
  CLASS CORE ;
  FOREIGN fira_hs333__clkgate_ps_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 14.400 BY 3.330 ;
  SYMMETRY X Y ;
  SITE fira_hs333_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 5.110 0.840 5.280 1.750 ;
        RECT 7.670 0.840 7.840 1.360 ;
        RECT 1.130 0.915 1.300 1.750 ;
        RECT 4.270 1.210 4.440 1.750 ;
        RECT 0.710 1.455 0.880 1.785 ;
        RECT 4.690 1.580 4.860 2.080 ;
        RECT 7.250 1.580 7.420 1.910 ;
      LAYER met1 ;
        RECT 5.050 0.810 7.900 1.040 ;
        RECT 0.650 1.550 7.480 1.780 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.100 0.840 2.270 1.380 ;
        RECT 1.680 1.210 1.850 1.785 ;
      LAYER met1 ;
        RECT 1.620 1.180 2.330 1.410 ;
    END
  END GATE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 14.400 0.085 ;
        RECT 1.405 0.085 1.575 0.745 ;
        RECT 6.455 0.085 6.625 0.745 ;
        RECT 9.625 0.085 9.795 0.810 ;
        RECT 10.595 0.085 10.765 0.745 ;
        RECT 12.800 0.085 12.970 0.745 ;
      LAYER met1 ;
        RECT 0.000 -0.245 14.400 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 14.400 1.370 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 14.590 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.405 2.305 1.575 3.245 ;
        RECT 6.975 2.305 7.145 3.245 ;
        RECT 6.455 2.585 6.625 3.245 ;
        RECT 9.625 2.585 9.795 3.245 ;
        RECT 11.730 2.585 11.900 3.245 ;
        RECT 0.000 3.245 14.400 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.085 14.400 3.575 ;
    END
  END VPWR
  PIN GCLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.530 0.480 8.700 2.965 ;
    END
  END GCLK
  OBS
      LAYER li1 ;
        RECT 0.370 0.415 0.540 2.975 ;
        RECT 3.445 0.415 3.615 0.745 ;
        RECT 4.290 0.415 4.460 0.745 ;
        RECT 6.975 0.415 7.145 0.745 ;
        RECT 8.010 0.415 8.180 2.975 ;
        RECT 11.210 0.415 11.380 1.010 ;
        RECT 11.730 0.415 11.900 1.380 ;
        RECT 12.280 0.415 12.450 1.010 ;
        RECT 13.855 0.415 14.025 0.745 ;
        RECT 3.930 0.470 4.100 2.915 ;
        RECT 6.180 0.915 6.350 1.380 ;
        RECT 13.160 0.915 13.330 1.380 ;
        RECT 10.320 0.935 10.490 1.380 ;
        RECT 3.170 1.210 3.340 2.120 ;
        RECT 3.590 1.210 3.760 2.080 ;
        RECT 5.760 1.210 5.930 1.785 ;
        RECT 9.900 1.210 10.070 1.805 ;
        RECT 12.800 1.210 12.970 2.915 ;
        RECT 13.580 1.210 13.750 1.785 ;
        RECT 8.870 1.420 9.040 1.750 ;
        RECT 9.350 1.420 9.520 1.750 ;
        RECT 10.595 1.580 10.765 2.915 ;
        RECT 2.520 1.805 2.690 2.135 ;
        RECT 10.935 1.950 11.105 2.280 ;
        RECT 12.005 1.950 12.175 2.280 ;
        RECT 13.160 1.950 13.330 2.325 ;
        RECT 2.375 2.305 2.545 2.975 ;
        RECT 4.965 2.305 5.135 2.975 ;
        RECT 2.895 2.585 3.065 2.915 ;
        RECT 5.485 2.585 5.655 2.915 ;
        RECT 12.280 2.585 12.450 2.915 ;
        RECT 13.435 2.585 13.605 2.915 ;
      LAYER met1 ;
        RECT 3.385 0.440 4.520 0.670 ;
        RECT 6.915 0.440 14.085 0.670 ;
        RECT 11.150 0.810 12.510 1.040 ;
        RECT 3.110 1.180 3.820 1.410 ;
        RECT 5.700 1.180 13.810 1.410 ;
        RECT 7.950 1.550 10.825 1.780 ;
        RECT 0.310 1.920 3.400 2.150 ;
        RECT 3.870 1.920 13.390 2.150 ;
        RECT 2.315 2.290 5.195 2.520 ;
        RECT 2.835 2.660 5.715 2.890 ;
        RECT 12.220 2.660 13.665 2.890 ;
  END
END fira_hs333__clkgate_ps_x1
END LIBRARY
