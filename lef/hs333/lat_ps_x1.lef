VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO fira_hs333__lat_ps_x1
  CLASS CORE ;
  FOREIGN fira_hs333__lat_ps_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.000 BY 3.330 ;
  SYMMETRY X Y ;
  SITE fira_hs333_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.970 1.475 7.140 1.805 ;
        RECT 6.490 1.580 6.660 2.120 ;
      LAYER met1 ;
        RECT 6.430 1.550 7.200 1.780 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.045 1.420 1.215 1.750 ;
        RECT 0.625 1.580 0.795 2.290 ;
      LAYER met1 ;
        RECT 0.565 1.550 1.275 1.780 ;
    END
  END GATE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 12.000 0.085 ;
        RECT 0.350 0.085 0.520 0.810 ;
        RECT 3.460 0.085 3.630 0.745 ;
        RECT 7.245 0.085 7.415 0.835 ;
        RECT 9.895 0.085 10.065 0.745 ;
      LAYER met1 ;
        RECT 0.000 -0.245 12.000 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 12.000 1.370 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 12.190 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 7.245 2.205 7.415 3.245 ;
        RECT 0.350 2.585 0.520 3.245 ;
        RECT 3.460 2.585 3.630 3.245 ;
        RECT 9.895 2.585 10.065 3.245 ;
        RECT 0.000 3.245 12.000 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.085 12.000 3.575 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.340 0.410 8.510 2.965 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 1.905 0.415 2.075 2.875 ;
        RECT 2.940 0.415 3.110 0.745 ;
        RECT 4.495 0.415 4.665 2.915 ;
        RECT 8.860 0.415 9.030 2.915 ;
        RECT 10.865 0.415 11.035 0.745 ;
        RECT 1.385 0.480 1.555 2.915 ;
        RECT 5.015 0.505 5.185 1.750 ;
        RECT 5.710 0.840 5.880 1.410 ;
        RECT 11.205 0.840 11.375 1.230 ;
        RECT 9.620 0.935 9.790 1.380 ;
        RECT 2.665 1.095 2.835 1.425 ;
        RECT 4.155 1.095 4.325 1.425 ;
        RECT 7.520 1.210 7.690 1.560 ;
        RECT 8.000 1.210 8.170 1.560 ;
        RECT 9.200 1.210 9.370 1.805 ;
        RECT 10.590 1.440 10.760 1.770 ;
        RECT 5.630 1.580 5.800 2.915 ;
        RECT 10.170 1.580 10.340 2.310 ;
        RECT 2.245 1.635 2.415 2.120 ;
        RECT 3.735 1.635 3.905 2.120 ;
        RECT 5.290 1.920 5.460 2.250 ;
        RECT 2.940 2.205 3.110 2.875 ;
        RECT 6.150 2.205 6.320 2.875 ;
        RECT 5.015 2.585 5.185 2.915 ;
        RECT 11.480 2.585 11.650 2.915 ;
      LAYER met1 ;
        RECT 2.880 0.440 11.095 0.670 ;
        RECT 4.435 0.810 11.435 1.040 ;
        RECT 1.325 1.180 4.385 1.410 ;
        RECT 4.955 1.180 9.850 1.410 ;
        RECT 1.845 1.550 5.860 1.780 ;
        RECT 8.800 1.550 10.820 1.780 ;
        RECT 1.325 1.920 3.965 2.150 ;
        RECT 4.435 1.920 5.520 2.150 ;
        RECT 2.880 2.290 6.380 2.520 ;
        RECT 4.955 2.660 11.710 2.890 ;
  END
END fira_hs333__lat_ps_x1
END LIBRARY
