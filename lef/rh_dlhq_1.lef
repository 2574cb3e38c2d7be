# rh_dlhq_1.lef: written by iterchain.lef from the drawn cell
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rh_dlhq_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rh_dlhq_1 0 0 ;
  SIZE 12.960 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2288 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.030 1.450 12.470 1.660 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.0936 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 11.560 1.840 12.470 2.050 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6324 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 10.850 2.230 12.470 2.440 ;
        RECT 5.035 0.660 5.325 1.210 ;
        RECT 5.035 2.675 5.325 3.225 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 12.960 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 12.960 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.115 0.220 0.405 0.820 ;
      RECT 0.115 2.675 0.645 2.885 ;
      RECT 0.115 3.070 0.405 3.560 ;
      RECT 0.370 1.840 6.675 2.050 ;
      RECT 0.625 0.505 0.915 0.820 ;
      RECT 0.625 3.065 0.915 3.380 ;
      RECT 0.880 1.450 9.810 1.660 ;
      RECT 1.155 0.505 1.445 0.820 ;
      RECT 1.155 2.920 1.445 3.235 ;
      RECT 1.450 2.375 1.980 2.585 ;
      RECT 1.690 0.220 1.980 1.215 ;
      RECT 1.690 2.920 1.980 3.560 ;
      RECT 10.285 0.220 10.575 1.160 ;
      RECT 10.285 2.675 10.575 3.225 ;
      RECT 10.795 2.675 11.085 3.560 ;
      RECT 11.305 0.505 11.595 0.820 ;
      RECT 11.305 3.010 11.595 3.325 ;
      RECT 11.815 0.220 12.105 0.820 ;
      RECT 11.815 3.010 12.105 3.560 ;
      RECT 2.995 0.505 3.285 0.820 ;
      RECT 3.505 0.505 3.795 0.820 ;
      RECT 3.505 3.065 3.795 3.380 ;
      RECT 3.775 1.005 4.305 1.215 ;
      RECT 4.015 0.220 4.305 0.820 ;
      RECT 4.015 3.070 4.305 3.560 ;
      RECT 4.525 0.220 4.815 1.210 ;
      RECT 4.525 2.675 4.815 3.560 ;
      RECT 5.875 0.505 6.165 0.820 ;
      RECT 6.385 0.505 6.675 0.820 ;
      RECT 6.385 3.065 6.675 3.380 ;
      RECT 6.655 1.005 7.185 1.215 ;
      RECT 6.655 2.675 7.185 2.885 ;
      RECT 6.895 0.220 7.185 0.820 ;
      RECT 6.895 3.070 7.185 3.560 ;
      RECT 7.405 0.220 7.695 0.945 ;
      RECT 7.405 2.135 7.935 2.345 ;
      RECT 7.405 2.675 7.695 3.560 ;
      RECT 7.915 0.630 8.205 0.945 ;
      RECT 7.915 2.675 8.205 3.225 ;
      RECT 8.755 0.220 9.045 0.820 ;
      RECT 8.755 1.005 9.285 1.215 ;
      RECT 9.265 0.505 9.555 0.820 ;
      RECT 9.265 3.065 9.555 3.380 ;
      RECT 9.535 2.675 10.065 2.885 ;
      RECT 9.775 0.505 10.065 0.820 ;
      RECT 9.775 3.070 10.065 3.560 ;
    LAYER Metal2 ;
      POLYGON 11.305 0.355 11.305 0.555 11.350 0.555 11.350 3.260 11.550 3.260 11.550 0.555 11.595 0.555 11.595 0.355 ;
      POLYGON 7.405 0.355 7.405 0.555 7.450 0.555 7.450 2.385 7.650 2.385 7.650 0.555 7.695 0.555 7.695 0.355 ;
      RECT 0.160 1.950 0.360 2.925 ;
      RECT 0.670 0.570 0.870 3.320 ;
      RECT 1.200 0.570 1.400 3.170 ;
      RECT 1.735 0.720 1.935 2.625 ;
      RECT 10.330 0.720 10.530 3.265 ;
      RECT 10.895 2.190 11.095 2.910 ;
      RECT 3.040 0.570 3.240 1.830 ;
      RECT 3.550 0.570 3.750 3.320 ;
      RECT 4.060 0.965 4.260 2.240 ;
      RECT 5.080 0.620 5.280 3.265 ;
      RECT 5.920 0.355 6.120 1.075 ;
      RECT 6.430 0.570 6.630 3.320 ;
      RECT 6.940 0.965 7.140 1.830 ;
      RECT 6.940 2.635 7.140 3.355 ;
      RECT 7.960 0.695 8.160 3.265 ;
      RECT 8.800 0.965 9.000 3.060 ;
      RECT 9.310 0.570 9.510 3.320 ;
      RECT 9.820 0.355 10.020 1.075 ;
      RECT 9.820 1.540 10.020 2.925 ;
    LAYER Metal3 ;
      RECT 0.115 1.995 9.555 2.195 ;
      RECT 0.625 2.815 9.045 3.015 ;
      RECT 1.155 1.585 3.285 1.785 ;
      RECT 1.690 0.765 10.575 0.965 ;
      RECT 3.505 1.585 10.065 1.785 ;
      RECT 5.035 2.405 11.140 2.605 ;
      RECT 7.405 0.355 11.595 0.555 ;
  END
END rh_dlhq_1

END LIBRARY
