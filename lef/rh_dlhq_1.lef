VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rh_dlhq_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rh_dlhq_1 0 0 ;
  SIZE 17.280 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        POLYGON 5.655 0.590 5.655 1.570 5.610 1.570 5.610 1.880 5.655 1.880 5.655 3.300 5.865 3.300 5.865 1.880 5.910 1.880 5.910 1.570 5.865 1.570 5.865 0.590 ;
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
        RECT 13.815 0.660 14.025 3.210 ;
    END
  END Q
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 17.280 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 17.280 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      POLYGON 12.330 1.000 12.330 1.310 12.630 1.310 12.630 1.260 13.105 1.260 13.105 1.050 12.630 1.050 12.630 1.000 ;
      POLYGON 4.650 2.510 4.650 2.820 4.950 2.820 4.950 2.770 5.425 2.770 5.425 2.560 4.950 2.560 4.950 2.510 ;
      POLYGON 8.490 1.000 8.490 1.310 8.790 1.310 8.790 1.260 9.265 1.260 9.265 1.050 8.790 1.050 8.790 1.000 ;
      RECT 0.375 0.440 0.585 3.380 ;
      RECT 1.335 0.220 1.545 0.870 ;
      RECT 1.335 2.960 1.545 3.560 ;
      RECT 1.770 1.645 2.070 1.955 ;
      RECT 10.935 0.440 11.145 0.870 ;
      RECT 11.370 1.000 11.670 1.310 ;
      RECT 11.895 0.440 12.105 3.380 ;
      RECT 12.330 2.510 12.630 2.820 ;
      RECT 12.855 0.220 13.065 0.870 ;
      RECT 12.855 3.020 13.065 3.560 ;
      RECT 13.290 1.600 13.590 1.910 ;
      RECT 14.775 0.440 14.985 0.870 ;
      RECT 15.210 1.000 15.510 1.310 ;
      RECT 15.735 0.440 15.945 3.380 ;
      RECT 16.170 1.000 16.470 1.310 ;
      RECT 16.170 2.510 16.470 2.820 ;
      RECT 16.695 0.220 16.905 0.870 ;
      RECT 16.695 3.020 16.905 3.560 ;
      RECT 2.295 0.565 2.505 3.180 ;
      RECT 3.255 0.440 3.465 0.870 ;
      RECT 3.690 1.000 3.990 1.310 ;
      RECT 4.215 0.440 4.425 3.380 ;
      RECT 4.650 1.000 4.950 1.310 ;
      RECT 5.175 0.220 5.385 0.870 ;
      RECT 5.175 3.020 5.385 3.560 ;
      RECT 6.135 0.610 6.345 3.210 ;
      RECT 7.095 0.440 7.305 0.870 ;
      RECT 7.530 1.000 7.830 1.310 ;
      RECT 8.055 0.440 8.265 3.380 ;
      RECT 8.490 2.510 8.790 2.820 ;
      RECT 9.015 0.220 9.225 0.870 ;
      RECT 9.015 3.020 9.225 3.560 ;
      RECT 9.450 1.910 9.750 2.220 ;
      RECT 9.975 0.710 10.185 3.300 ;
    LAYER Metal2 ;
      RECT 0.380 0.600 0.580 1.320 ;
      RECT 1.820 0.815 2.020 1.945 ;
      RECT 10.940 0.480 11.140 1.205 ;
      RECT 11.420 0.335 11.620 1.300 ;
      RECT 11.900 2.520 12.100 3.240 ;
      RECT 12.380 2.170 12.580 2.895 ;
      RECT 12.860 1.010 13.060 3.505 ;
      RECT 13.340 1.610 13.540 2.545 ;
      RECT 14.780 0.580 14.980 1.585 ;
      RECT 15.260 0.335 15.460 1.300 ;
      RECT 15.740 2.935 15.940 3.660 ;
      RECT 16.220 1.010 16.420 2.065 ;
      RECT 16.220 2.410 16.420 3.135 ;
      RECT 2.300 0.235 2.500 0.955 ;
      RECT 3.260 0.480 3.460 1.205 ;
      RECT 3.740 0.335 3.940 1.300 ;
      RECT 4.220 1.560 4.420 2.280 ;
      RECT 4.700 1.010 4.900 2.545 ;
      RECT 5.180 2.520 5.380 3.505 ;
      RECT 6.140 1.080 6.340 1.800 ;
      RECT 7.100 0.580 7.300 1.585 ;
      RECT 7.580 0.335 7.780 1.300 ;
      RECT 8.060 2.040 8.260 2.760 ;
      RECT 8.540 1.775 8.740 2.810 ;
      RECT 9.020 1.010 9.220 3.025 ;
      RECT 9.500 1.295 9.700 2.210 ;
      RECT 9.980 0.600 10.180 1.320 ;
    LAYER Metal3 ;
      RECT 0.335 0.860 2.065 1.060 ;
      RECT 2.255 0.380 15.505 0.580 ;
      RECT 3.215 0.860 11.185 1.060 ;
      RECT 4.175 1.820 16.465 2.020 ;
      RECT 4.655 2.300 13.585 2.500 ;
      RECT 5.135 3.260 15.985 3.460 ;
      RECT 6.095 1.340 15.025 1.540 ;
      RECT 8.975 2.780 16.465 2.980 ;
  END
END rh_dlhq_1

END LIBRARY
