VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO fira_hs333__lat_ps_x1
  CLASS CORE ;
  FOREIGN fira_hs333__lat_ps_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 11.520 BY 3.330 ;
  SYMMETRY X Y ;
  SITE fira_hs333_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 6.795 1.475 6.965 1.805 ;
        RECT 6.315 1.580 6.485 1.950 ;
      LAYER met1 ;
        RECT 6.255 1.550 7.025 1.780 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 0.935 1.515 1.105 1.845 ;
        RECT 0.515 1.580 0.685 2.385 ;
      LAYER met1 ;
        RECT 0.455 1.550 1.165 1.780 ;
    END
  END GATE
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 11.520 0.085 ;
        RECT 0.240 0.085 0.410 0.810 ;
        RECT 3.350 0.085 3.520 0.745 ;
        RECT 7.070 0.085 7.240 0.835 ;
        RECT 9.720 0.085 9.890 0.745 ;
      LAYER met1 ;
        RECT 0.000 -0.245 11.520 0.245 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 11.520 1.370 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 11.710 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 7.070 2.205 7.240 3.245 ;
        RECT 0.240 2.585 0.410 3.245 ;
        RECT 3.350 2.585 3.520 3.245 ;
        RECT 9.720 2.585 9.890 3.245 ;
        RECT 0.000 3.245 11.520 3.415 ;
      LAYER met1 ;
        RECT 0.000 3.085 11.520 3.575 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 8.165 0.410 8.335 2.965 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 1.795 0.415 1.965 2.875 ;
        RECT 2.830 0.415 3.000 0.745 ;
        RECT 4.385 0.415 4.555 2.915 ;
        RECT 8.685 0.415 8.855 2.915 ;
        RECT 10.690 0.415 10.860 0.745 ;
        RECT 1.275 0.480 1.445 2.915 ;
        RECT 4.905 0.505 5.075 1.750 ;
        RECT 5.600 0.840 5.770 1.410 ;
        RECT 9.445 0.935 9.615 1.380 ;
        RECT 2.555 1.095 2.725 1.425 ;
        RECT 4.045 1.095 4.215 1.425 ;
        RECT 7.345 1.210 7.515 1.560 ;
        RECT 7.825 1.210 7.995 1.560 ;
        RECT 9.025 1.210 9.195 1.805 ;
        RECT 10.415 1.410 10.585 1.750 ;
        RECT 5.520 1.580 5.690 2.915 ;
        RECT 9.995 1.580 10.165 2.280 ;
        RECT 2.135 1.635 2.305 2.120 ;
        RECT 3.625 1.635 3.795 2.120 ;
        RECT 5.180 1.920 5.350 2.250 ;
        RECT 10.835 1.950 11.005 2.280 ;
        RECT 2.830 2.205 3.000 2.875 ;
        RECT 6.040 2.205 6.210 2.875 ;
        RECT 4.905 2.585 5.075 2.915 ;
        RECT 11.110 2.585 11.280 2.915 ;
      LAYER met1 ;
        RECT 2.770 0.440 10.920 0.670 ;
        RECT 4.325 0.810 5.830 1.040 ;
        RECT 1.215 1.180 4.275 1.410 ;
        RECT 4.845 1.180 9.675 1.410 ;
        RECT 1.735 1.550 5.750 1.780 ;
        RECT 8.625 1.550 10.645 1.780 ;
        RECT 1.215 1.920 3.855 2.150 ;
        RECT 4.325 1.920 11.065 2.150 ;
        RECT 2.770 2.290 6.270 2.520 ;
        RECT 4.845 2.660 11.340 2.890 ;
  END
END fira_hs333__lat_ps_x1
END LIBRARY
