# rh_dlhq_1.lef: written by iterchain.lef from the drawn cell
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rh_dlhq_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rh_dlhq_1 0 0 ;
  SIZE 15.360 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 5.655 0.590 5.655 1.550 5.610 1.550 5.610 1.860 5.655 1.860 5.655 3.300 5.865 3.300 5.865 1.860 5.910 1.860 5.910 1.550 5.865 1.550 5.865 0.590 ;
    END
  END D
  PIN GATE
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 0.855 0.590 0.855 1.750 0.810 1.750 0.810 2.060 0.855 2.060 0.855 3.300 1.065 3.300 1.065 2.060 1.110 2.060 1.110 1.750 1.065 1.750 1.065 0.590 ;
    END
  END GATE
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 11.895 0.660 12.105 3.210 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 15.360 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 15.360 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 10.410 1.000 10.410 1.310 10.710 1.310 10.710 1.260 11.185 1.260 11.185 1.050 10.710 1.050 10.710 1.000 ;
      POLYGON 4.650 2.510 4.650 2.820 4.950 2.820 4.950 2.770 5.425 2.770 5.425 2.560 4.950 2.560 4.950 2.510 ;
      POLYGON 7.530 1.000 7.530 1.310 7.830 1.310 7.830 1.260 8.305 1.260 8.305 1.050 7.830 1.050 7.830 1.000 ;
      RECT 0.375 0.440 0.585 3.380 ;
      RECT 1.335 0.220 1.545 0.870 ;
      RECT 1.335 2.960 1.545 3.560 ;
      RECT 1.770 1.645 2.070 1.955 ;
      RECT 10.410 2.510 10.710 2.820 ;
      RECT 10.935 0.220 11.145 0.870 ;
      RECT 10.935 3.020 11.145 3.560 ;
      RECT 11.370 1.600 11.670 1.910 ;
      RECT 12.855 0.440 13.065 0.870 ;
      RECT 13.290 1.000 13.590 1.310 ;
      RECT 13.815 0.440 14.025 3.380 ;
      RECT 14.250 1.000 14.550 1.310 ;
      RECT 14.250 2.510 14.550 2.820 ;
      RECT 14.775 0.220 14.985 0.870 ;
      RECT 14.775 3.020 14.985 3.560 ;
      RECT 2.295 0.565 2.505 3.180 ;
      RECT 3.255 0.440 3.465 0.870 ;
      RECT 3.690 1.000 3.990 1.310 ;
      RECT 4.215 0.440 4.425 3.380 ;
      RECT 4.650 1.000 4.950 1.310 ;
      RECT 5.175 0.220 5.385 0.870 ;
      RECT 5.175 3.020 5.385 3.560 ;
      RECT 6.135 0.440 6.345 3.210 ;
      RECT 6.570 1.000 6.870 1.310 ;
      RECT 7.095 0.440 7.305 3.380 ;
      RECT 7.530 2.510 7.830 2.820 ;
      RECT 8.055 0.220 8.265 0.870 ;
      RECT 8.055 3.020 8.265 3.560 ;
      RECT 8.490 1.910 8.790 2.220 ;
      RECT 9.015 0.440 9.225 3.300 ;
      RECT 9.450 1.000 9.750 1.310 ;
      RECT 9.975 0.440 10.185 3.380 ;
    LAYER Metal2 ;
      RECT 0.380 0.600 0.580 1.320 ;
      RECT 1.820 0.815 2.020 1.945 ;
      RECT 10.460 2.170 10.660 2.895 ;
      RECT 10.940 1.010 11.140 3.505 ;
      RECT 11.420 1.610 11.620 2.545 ;
      RECT 12.860 0.580 13.060 1.585 ;
      RECT 13.340 0.335 13.540 1.300 ;
      RECT 13.820 2.935 14.020 3.660 ;
      RECT 14.300 1.010 14.500 2.065 ;
      RECT 14.300 2.410 14.500 3.135 ;
      RECT 2.300 0.235 2.500 0.955 ;
      RECT 3.260 0.480 3.460 1.205 ;
      RECT 3.740 0.335 3.940 1.300 ;
      RECT 4.220 1.560 4.420 2.280 ;
      RECT 4.700 1.010 4.900 2.545 ;
      RECT 5.180 2.520 5.380 3.505 ;
      RECT 6.140 1.080 6.340 1.800 ;
      RECT 6.620 0.335 6.820 1.300 ;
      RECT 7.100 2.040 7.300 2.760 ;
      RECT 7.580 1.775 7.780 2.810 ;
      RECT 8.060 1.010 8.260 3.025 ;
      RECT 8.540 1.295 8.740 2.210 ;
      RECT 9.020 0.600 9.220 1.320 ;
      RECT 9.500 0.335 9.700 1.300 ;
      RECT 9.980 2.520 10.180 3.240 ;
    LAYER Metal3 ;
      RECT 0.335 0.860 2.065 1.060 ;
      RECT 2.255 0.380 13.585 0.580 ;
      RECT 3.215 0.860 9.265 1.060 ;
      RECT 4.175 1.820 14.545 2.020 ;
      RECT 4.655 2.300 11.665 2.500 ;
      RECT 5.135 3.260 14.065 3.460 ;
      RECT 6.095 1.340 13.105 1.540 ;
      RECT 8.015 2.780 14.545 2.980 ;
  END
END rh_dlhq_1

END LIBRARY
