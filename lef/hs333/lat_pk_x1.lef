VERSION 5.7 ;
  DIVIDERCHAR "/" ;
  BUSBITCHARS "[]" ;
MACRO fira_hs333__lat_pk_x1
  CLASS CORE ;
  FOREIGN fira_hs333__lat_pk_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 12.960 BY 3.330 ;
  SYMMETRY X Y ;
  SITE fira_hs333_site ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 2.295 1.515 2.465 1.845 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 1.875 0.975 2.045 1.750 ;
        RECT 0.740 1.580 0.910 2.490 ;
        RECT 2.975 2.055 3.145 2.490 ;
      LAYER met1 ;
        RECT 0.680 1.550 2.105 1.780 ;
        RECT 0.680 2.290 3.205 2.520 ;
    END
  END GATE
  PIN SLEEP
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 11.790 0.915 11.960 1.380 ;
        RECT 10.915 1.210 11.085 1.785 ;
      LAYER met1 ;
        RECT 10.855 1.180 12.020 1.410 ;
    END
  END SLEEP
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 0.000 -0.085 12.960 0.085 ;
        RECT 1.080 0.085 1.250 0.745 ;
        RECT 10.640 0.085 10.810 1.010 ;
        RECT 8.405 0.840 8.575 2.915 ;
      LAYER met1 ;
        RECT 0.000 -0.245 12.960 0.245 ;
        RECT 8.345 0.810 10.870 1.040 ;
    END
  END VGND
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 12.960 1.370 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.660 13.150 3.520 ;
    END
  END VPB
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER li1 ;
        RECT 6.005 0.415 6.175 1.380 ;
        RECT 1.080 1.210 1.250 3.245 ;
        RECT 11.190 2.585 11.360 3.245 ;
        RECT 0.000 3.245 12.960 3.415 ;
      LAYER met1 ;
        RECT 1.020 1.180 6.235 1.410 ;
        RECT 0.000 3.085 12.960 3.575 ;
    END
  END VPWR
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER li1 ;
        RECT 4.285 0.480 4.455 2.965 ;
        RECT 5.405 1.280 5.575 1.750 ;
        RECT 9.005 1.280 9.175 1.750 ;
        RECT 3.395 1.475 3.565 1.805 ;
      LAYER met1 ;
        RECT 3.335 1.550 9.235 1.780 ;
    END
  END Q
  OBS
      LAYER li1 ;
        RECT 0.400 0.415 0.570 2.915 ;
        RECT 1.600 0.415 1.770 0.745 ;
        RECT 2.635 0.415 2.805 2.915 ;
        RECT 3.670 0.415 3.840 0.745 ;
        RECT 4.805 0.415 4.975 2.860 ;
        RECT 7.205 0.415 7.375 1.010 ;
        RECT 11.190 0.415 11.360 0.745 ;
        RECT 9.605 0.470 9.775 2.915 ;
        RECT 12.390 0.470 12.560 2.915 ;
        RECT 2.975 0.840 3.145 1.230 ;
        RECT 10.365 1.420 10.535 1.750 ;
        RECT 3.945 1.475 4.115 2.120 ;
        RECT 9.945 1.580 10.115 2.290 ;
        RECT 6.605 1.820 6.775 2.150 ;
        RECT 7.805 1.820 7.975 2.150 ;
        RECT 1.875 1.950 2.045 2.385 ;
        RECT 10.640 1.955 10.810 2.965 ;
        RECT 7.205 2.320 7.375 2.915 ;
        RECT 1.600 2.585 1.770 2.915 ;
        RECT 3.670 2.585 3.840 2.915 ;
      LAYER met1 ;
        RECT 1.540 0.440 9.835 0.670 ;
        RECT 11.130 0.440 12.620 0.670 ;
        RECT 0.340 0.810 3.205 1.040 ;
        RECT 4.745 0.810 7.435 1.040 ;
        RECT 9.885 1.550 12.620 1.780 ;
        RECT 0.340 1.920 2.105 2.150 ;
        RECT 2.575 1.920 8.035 2.150 ;
        RECT 7.145 2.290 9.835 2.520 ;
        RECT 1.540 2.660 10.870 2.890 ;
  END
END fira_hs333__lat_pk_x1
END LIBRARY
