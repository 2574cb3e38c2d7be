# rh_dlhq_1.lef: written by iterchain.lef from the drawn cell
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rh_dlhq_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rh_dlhq_1 0 0 ;
  SIZE 16.320 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4524 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.850 1.450 16.060 1.660 ;
        RECT 5.635 1.255 6.165 1.465 ;
        RECT 8.920 1.555 9.450 1.765 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2054 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 14.180 1.840 16.060 2.050 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.7106 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 12.705 0.665 12.995 1.215 ;
        RECT 12.705 2.675 12.995 3.225 ;
        RECT 14.850 2.230 16.060 2.440 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 16.320 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 16.320 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.115 2.675 0.800 2.885 ;
      RECT 0.115 3.070 0.405 3.560 ;
      RECT 0.270 0.220 0.560 0.820 ;
      RECT 0.455 1.005 0.885 1.215 ;
      RECT 0.980 0.505 1.270 0.820 ;
      RECT 0.980 3.065 1.270 3.380 ;
      RECT 1.365 1.005 1.795 1.215 ;
      RECT 1.365 2.375 1.795 2.585 ;
      RECT 1.890 0.505 2.180 0.820 ;
      RECT 1.890 2.920 2.180 3.235 ;
      RECT 10.295 1.005 10.725 1.215 ;
      RECT 10.295 2.375 10.725 2.585 ;
      RECT 10.820 0.505 11.110 0.820 ;
      RECT 10.820 3.065 11.110 3.380 ;
      RECT 11.205 1.005 11.635 1.215 ;
      RECT 11.290 2.675 11.975 2.885 ;
      RECT 11.530 0.220 11.820 0.820 ;
      RECT 11.685 3.070 11.975 3.560 ;
      RECT 12.195 0.220 12.485 1.215 ;
      RECT 12.195 1.555 12.725 1.765 ;
      RECT 12.195 2.675 12.485 3.560 ;
      RECT 13.215 0.630 13.505 0.945 ;
      RECT 13.215 2.675 13.505 3.225 ;
      RECT 13.685 1.445 14.215 1.655 ;
      RECT 13.925 0.220 14.215 0.945 ;
      RECT 13.925 2.675 14.215 3.560 ;
      RECT 14.435 0.660 14.725 1.210 ;
      RECT 14.435 2.675 14.725 3.225 ;
      RECT 2.360 1.555 3.170 1.765 ;
      RECT 2.600 2.675 2.890 3.560 ;
      RECT 2.620 0.220 2.910 1.215 ;
      RECT 3.350 0.505 3.640 0.820 ;
      RECT 3.350 2.920 3.640 3.235 ;
      RECT 3.735 1.005 4.165 1.215 ;
      RECT 3.735 2.375 4.165 2.585 ;
      RECT 4.260 0.505 4.550 0.820 ;
      RECT 4.260 3.065 4.550 3.380 ;
      RECT 4.730 1.005 5.260 1.215 ;
      RECT 4.730 2.675 5.415 2.885 ;
      RECT 4.970 0.220 5.260 0.820 ;
      RECT 5.125 3.070 5.415 3.560 ;
      RECT 5.635 0.220 5.925 0.945 ;
      RECT 5.635 2.675 5.925 3.560 ;
      RECT 6.145 0.630 6.435 0.945 ;
      RECT 6.145 2.675 6.435 3.225 ;
      RECT 6.675 2.675 7.360 2.885 ;
      RECT 6.675 3.070 6.965 3.560 ;
      RECT 6.830 0.220 7.120 0.820 ;
      RECT 6.830 1.005 7.360 1.215 ;
      RECT 7.540 0.505 7.830 0.820 ;
      RECT 7.540 3.065 7.830 3.380 ;
      RECT 7.925 1.005 8.355 1.215 ;
      RECT 7.925 2.375 8.355 2.585 ;
      RECT 8.450 0.505 8.740 0.820 ;
      RECT 8.450 2.920 8.740 3.235 ;
      RECT 9.160 0.220 9.450 1.215 ;
      RECT 9.160 2.675 9.450 3.560 ;
      RECT 9.910 0.505 10.200 0.820 ;
      RECT 9.910 2.920 10.200 3.235 ;
    LAYER Metal2 ;
      POLYGON 0.980 0.355 0.980 0.555 1.025 0.555 1.025 3.320 1.225 3.320 1.225 0.555 1.270 0.555 1.270 0.355 ;
      POLYGON 11.320 0.965 11.320 3.225 11.275 3.225 11.275 3.425 11.565 3.425 11.565 3.225 11.520 3.225 11.520 0.965 ;
      POLYGON 11.685 0.355 11.685 0.555 11.730 0.555 11.730 2.925 11.930 2.925 11.930 0.555 11.975 0.555 11.975 0.355 ;
      POLYGON 4.305 0.570 4.305 3.225 4.260 3.225 4.260 3.425 4.550 3.425 4.550 3.225 4.505 3.225 4.505 0.570 ;
      POLYGON 6.720 2.635 6.720 3.225 6.675 3.225 6.675 3.425 6.965 3.425 6.965 3.225 6.920 3.225 6.920 2.635 ;
      POLYGON 6.830 0.355 6.830 0.555 6.875 0.555 6.875 1.255 7.075 1.255 7.075 0.555 7.120 0.555 7.120 0.355 ;
      RECT 0.160 1.540 0.360 2.925 ;
      RECT 0.570 0.965 0.770 3.060 ;
      RECT 1.480 0.535 1.680 1.255 ;
      RECT 1.480 1.950 1.680 2.670 ;
      RECT 1.935 0.570 2.135 3.170 ;
      RECT 10.410 0.535 10.610 1.255 ;
      RECT 10.410 1.950 10.610 2.670 ;
      RECT 10.865 0.570 11.065 3.320 ;
      RECT 12.240 1.515 12.440 3.060 ;
      RECT 12.750 0.625 12.950 3.265 ;
      RECT 13.260 0.695 13.460 3.265 ;
      RECT 13.970 1.405 14.170 2.240 ;
      RECT 14.480 0.620 14.680 3.265 ;
      RECT 14.895 0.980 15.095 1.700 ;
      RECT 14.895 2.190 15.095 2.910 ;
      RECT 2.665 1.515 2.865 2.650 ;
      RECT 3.395 0.570 3.595 3.170 ;
      RECT 3.850 0.535 4.050 1.255 ;
      RECT 3.850 1.950 4.050 2.670 ;
      RECT 5.015 0.965 5.215 1.830 ;
      RECT 5.170 2.635 5.370 3.355 ;
      RECT 5.680 0.785 5.880 1.505 ;
      RECT 6.190 0.695 6.390 3.265 ;
      RECT 7.585 0.570 7.785 3.320 ;
      RECT 8.040 0.535 8.240 1.255 ;
      RECT 8.040 1.950 8.240 2.670 ;
      RECT 8.495 0.570 8.695 3.170 ;
      RECT 9.205 1.085 9.405 1.805 ;
      RECT 9.955 0.570 10.155 3.170 ;
    LAYER Metal3 ;
      RECT 0.115 1.585 7.830 1.785 ;
      RECT 0.525 2.815 12.485 3.015 ;
      RECT 0.980 0.355 11.975 0.555 ;
      RECT 1.435 0.765 13.505 0.965 ;
      RECT 1.435 1.995 14.725 2.195 ;
      RECT 1.890 1.175 3.640 1.375 ;
      RECT 12.705 2.405 15.140 2.605 ;
      RECT 2.620 2.405 6.435 2.605 ;
      RECT 4.260 3.225 11.565 3.425 ;
      RECT 5.635 1.175 15.140 1.375 ;
      RECT 8.450 1.585 10.200 1.785 ;
  END
END rh_dlhq_1

END LIBRARY
