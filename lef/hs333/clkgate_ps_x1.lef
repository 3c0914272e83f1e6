VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO fira_hs333__clkgate_ps_x1
  CLASS CORE ;
  FOREIGN fira_hs333__clkgate_ps_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 15.840 BY 3.330 ;
  SYMMETRY X Y ;
  SITE fira_hs333_site ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.540 0.840 0.710 1.230 ;
        RECT 5.050 0.840 5.220 1.230 ;
        RECT 5.690 0.840 5.860 1.770 ;
        RECT 8.680 0.840 8.850 1.360 ;
        RECT 8.040 1.570 8.210 1.900 ;
        RECT 0.960 1.580 1.130 1.910 ;
        RECT 4.370 1.580 4.540 1.910 ;
      LAYER met1 ;
        RECT 0.480 0.810 8.910 1.040 ;
        RECT 0.900 1.550 8.270 1.780 ;
    END
  END CLK
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.600 1.040 1.770 2.120 ;
        RECT 2.020 1.805 2.190 2.135 ;
      LAYER met1 ;
        RECT 1.540 1.920 2.250 2.150 ;
    END
  END GATE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 15.840 0.085 ;
        RECT 1.235 0.085 1.405 0.745 ;
        RECT 7.245 0.085 7.415 0.745 ;
        RECT 10.795 0.085 10.965 0.810 ;
        RECT 12.075 0.085 12.245 0.745 ;
        RECT 14.215 0.085 14.385 0.745 ;
      LAYER met1 ;
        RECT 0.000 -0.245 15.840 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 15.840 1.370 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 16.030 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 1.235 2.305 1.405 3.245 ;
        RECT 7.245 2.585 7.415 3.245 ;
        RECT 7.765 2.585 7.935 3.245 ;
        RECT 10.795 2.585 10.965 3.245 ;
        RECT 13.145 2.585 13.315 3.245 ;
        RECT 0.000 3.245 15.840 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.085 15.840 3.575 ;
    END
  END VPWR
  PIN GCLK
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 9.540 0.480 9.710 2.965 ;
    END
  END GCLK
  OBS
      LAYER li1 ;
        RECT 0.200 0.415 0.370 2.975 ;
        RECT 3.365 0.415 3.535 0.745 ;
        RECT 4.710 0.415 4.880 2.120 ;
        RECT 7.765 0.415 7.935 0.745 ;
        RECT 9.020 0.415 9.190 2.915 ;
        RECT 12.625 0.415 12.795 1.010 ;
        RECT 13.145 0.415 13.315 1.750 ;
        RECT 13.695 0.415 13.865 1.010 ;
        RECT 15.470 0.415 15.640 0.745 ;
        RECT 6.330 0.900 6.500 1.380 ;
        RECT 14.555 0.915 14.725 1.380 ;
        RECT 11.800 0.935 11.970 1.380 ;
        RECT 3.730 1.040 3.900 1.380 ;
        RECT 2.440 1.050 2.610 1.380 ;
        RECT 3.090 1.210 3.260 1.920 ;
        RECT 6.970 1.210 7.140 1.770 ;
        RECT 15.195 1.210 15.365 1.785 ;
        RECT 10.520 1.420 10.690 1.750 ;
        RECT 9.880 1.475 10.050 1.805 ;
        RECT 11.160 1.475 11.330 1.805 ;
        RECT 14.215 1.580 14.385 2.915 ;
        RECT 4.005 1.950 4.175 2.915 ;
        RECT 12.350 1.950 12.520 2.280 ;
        RECT 13.420 1.950 13.590 2.280 ;
        RECT 14.555 1.950 14.725 2.325 ;
        RECT 2.295 2.305 2.465 2.975 ;
        RECT 5.325 2.305 5.495 2.975 ;
        RECT 2.815 2.585 2.985 2.915 ;
        RECT 5.845 2.585 6.015 2.915 ;
        RECT 12.075 2.585 12.245 2.915 ;
        RECT 13.695 2.585 13.865 2.915 ;
        RECT 14.830 2.585 15.000 2.915 ;
      LAYER met1 ;
        RECT 3.305 0.440 4.940 0.670 ;
        RECT 7.705 0.440 15.700 0.670 ;
        RECT 12.565 0.810 13.925 1.040 ;
        RECT 0.140 1.180 3.960 1.410 ;
        RECT 6.270 1.180 15.425 1.410 ;
        RECT 8.960 1.550 10.750 1.780 ;
        RECT 11.100 1.550 14.445 1.780 ;
        RECT 3.945 1.920 14.785 2.150 ;
        RECT 2.235 2.290 5.555 2.520 ;
        RECT 2.755 2.660 6.075 2.890 ;
        RECT 8.960 2.660 12.305 2.890 ;
        RECT 13.635 2.660 15.060 2.890 ;
  END
END fira_hs333__clkgate_ps_x1
END LIBRARY
