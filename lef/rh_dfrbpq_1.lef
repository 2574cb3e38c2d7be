# rh_dfrbpq_1.lef: written by iterchain.lef from the drawn cell
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rh_dfrbpq_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rh_dfrbpq_1 0 0 ;
  SIZE 38.880 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN CLK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2548 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.090 1.840 1.300 2.050 ;
        RECT 18.165 1.005 18.695 1.215 ;
        RECT 20.715 1.255 21.245 1.465 ;
    END
  END CLK
  PIN D
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.2600 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.090 1.450 1.710 1.660 ;
        RECT 2.655 1.345 3.425 1.555 ;
    END
  END D
  PIN Q
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.5032 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 37.515 0.660 37.805 1.210 ;
        RECT 37.515 1.840 38.680 2.050 ;
        RECT 37.515 2.680 37.805 3.230 ;
    END
  END Q
  PIN RESET_B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAMODEL OXIDE1 ;
      ANTENNAGATEAREA 0.4160 LAYER Metal1 ;
    PORT
      LAYER Metal1 ;
        RECT 0.090 2.230 1.710 2.440 ;
        RECT 21.495 1.205 22.535 1.415 ;
        RECT 23.025 2.675 23.555 2.885 ;
        RECT 27.435 1.005 27.965 1.215 ;
        RECT 4.185 1.005 4.715 1.215 ;
        RECT 8.595 1.005 9.125 1.215 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 38.880 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 38.880 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 10.875 0.605 11.165 0.920 ;
      RECT 11.385 0.605 11.675 0.920 ;
      RECT 12.735 1.205 13.775 1.415 ;
      RECT 13.245 0.220 13.535 0.820 ;
      RECT 13.245 2.675 13.775 2.885 ;
      RECT 13.245 3.070 13.535 3.560 ;
      RECT 13.755 0.505 14.045 0.820 ;
      RECT 13.755 3.065 14.045 3.380 ;
      RECT 14.265 0.605 14.555 0.920 ;
      RECT 16.125 0.220 16.415 0.820 ;
      RECT 16.125 1.205 16.655 1.415 ;
      RECT 16.125 2.675 16.655 2.885 ;
      RECT 16.125 3.070 16.415 3.560 ;
      RECT 16.635 0.505 16.925 0.820 ;
      RECT 16.635 3.065 16.925 3.380 ;
      RECT 17.145 0.605 17.435 0.920 ;
      RECT 17.655 0.505 17.945 0.820 ;
      RECT 17.655 2.680 17.945 3.230 ;
      RECT 17.925 2.235 18.710 2.445 ;
      RECT 18.165 0.220 18.455 0.820 ;
      RECT 18.920 0.505 19.210 0.820 ;
      RECT 19.420 1.840 35.510 2.050 ;
      RECT 19.675 0.220 19.965 0.820 ;
      RECT 19.675 2.680 19.965 3.560 ;
      RECT 2.385 0.610 2.675 1.160 ;
      RECT 2.385 2.230 17.435 2.440 ;
      RECT 2.385 2.730 2.675 3.280 ;
      RECT 2.895 0.220 3.185 0.820 ;
      RECT 2.895 3.010 3.185 3.560 ;
      RECT 20.205 0.630 20.495 0.945 ;
      RECT 20.205 2.680 20.495 3.230 ;
      RECT 20.460 2.230 22.025 2.440 ;
      RECT 20.715 0.220 21.005 0.920 ;
      RECT 20.715 3.010 21.005 3.560 ;
      RECT 21.225 3.065 21.515 3.380 ;
      RECT 21.735 0.605 22.025 0.920 ;
      RECT 21.735 3.070 22.025 3.560 ;
      RECT 22.755 0.505 23.045 0.820 ;
      RECT 22.755 3.065 23.045 3.380 ;
      RECT 23.265 0.220 23.555 0.820 ;
      RECT 23.265 1.005 23.795 1.215 ;
      RECT 23.265 3.070 23.555 3.560 ;
      RECT 23.520 2.230 32.885 2.440 ;
      RECT 23.775 0.505 24.065 0.820 ;
      RECT 23.775 3.065 24.065 3.380 ;
      RECT 24.045 1.005 24.575 1.215 ;
      RECT 24.285 0.220 24.575 0.820 ;
      RECT 25.305 0.605 25.595 0.920 ;
      RECT 25.815 0.605 26.105 0.920 ;
      RECT 25.815 3.010 26.105 3.325 ;
      RECT 26.085 1.255 26.615 1.465 ;
      RECT 26.325 0.220 26.615 0.945 ;
      RECT 26.325 3.010 26.615 3.560 ;
      RECT 27.165 0.505 27.455 0.820 ;
      RECT 27.165 1.450 28.220 1.660 ;
      RECT 27.165 3.065 27.455 3.380 ;
      RECT 27.675 0.220 27.965 0.820 ;
      RECT 27.675 3.070 27.965 3.560 ;
      RECT 27.945 2.675 28.985 2.885 ;
      RECT 28.185 0.505 28.475 0.820 ;
      RECT 28.185 3.065 28.475 3.380 ;
      RECT 28.695 0.220 28.985 0.820 ;
      RECT 29.715 0.605 30.005 0.920 ;
      RECT 3.405 0.505 3.695 0.820 ;
      RECT 3.405 3.010 3.695 3.325 ;
      RECT 3.915 0.505 4.205 0.820 ;
      RECT 3.915 1.450 4.970 1.660 ;
      RECT 3.915 3.065 4.205 3.380 ;
      RECT 30.225 0.605 30.515 0.920 ;
      RECT 30.225 3.010 30.515 3.325 ;
      RECT 30.495 1.255 31.025 1.465 ;
      RECT 30.735 0.220 31.025 0.945 ;
      RECT 30.735 3.010 31.025 3.560 ;
      RECT 31.575 2.675 32.105 2.885 ;
      RECT 31.575 3.070 31.865 3.560 ;
      RECT 32.085 0.220 32.375 0.820 ;
      RECT 32.085 1.205 32.615 1.415 ;
      RECT 32.085 3.065 32.375 3.380 ;
      RECT 32.595 0.505 32.885 0.820 ;
      RECT 33.105 0.605 33.395 0.920 ;
      RECT 33.105 3.010 33.395 3.325 ;
      RECT 33.375 1.255 33.905 1.465 ;
      RECT 33.615 0.220 33.905 0.945 ;
      RECT 33.615 3.010 33.905 3.560 ;
      RECT 34.455 0.220 34.745 0.945 ;
      RECT 34.455 1.255 34.985 1.465 ;
      RECT 34.455 3.010 34.745 3.560 ;
      RECT 34.965 0.605 35.255 0.920 ;
      RECT 34.965 3.010 35.255 3.325 ;
      RECT 35.475 0.505 35.765 0.820 ;
      RECT 35.745 1.205 36.275 1.415 ;
      RECT 35.985 0.220 36.275 0.820 ;
      RECT 35.985 3.065 36.275 3.380 ;
      RECT 36.255 2.675 36.785 2.885 ;
      RECT 36.495 3.070 36.785 3.560 ;
      RECT 37.005 0.220 37.295 1.210 ;
      RECT 37.005 1.445 37.535 1.655 ;
      RECT 37.005 2.680 37.295 3.560 ;
      RECT 4.425 0.220 4.715 0.820 ;
      RECT 4.425 3.070 4.715 3.560 ;
      RECT 4.695 2.675 5.735 2.885 ;
      RECT 4.935 0.505 5.225 0.820 ;
      RECT 4.935 3.065 5.225 3.380 ;
      RECT 5.205 1.005 6.245 1.215 ;
      RECT 5.445 0.220 5.735 0.820 ;
      RECT 6.465 0.605 6.755 0.920 ;
      RECT 6.720 1.840 19.210 2.050 ;
      RECT 6.975 0.605 7.265 0.920 ;
      RECT 6.975 2.920 7.265 3.235 ;
      RECT 7.245 1.445 7.775 1.655 ;
      RECT 7.485 0.220 7.775 1.210 ;
      RECT 7.485 2.920 7.775 3.560 ;
      RECT 8.325 0.505 8.615 0.820 ;
      RECT 8.325 1.450 9.380 1.660 ;
      RECT 8.325 3.065 8.615 3.380 ;
      RECT 8.835 0.220 9.125 0.820 ;
      RECT 8.835 3.070 9.125 3.560 ;
      RECT 9.105 2.675 10.145 2.885 ;
      RECT 9.345 0.505 9.635 0.820 ;
      RECT 9.345 3.065 9.635 3.380 ;
      RECT 9.615 1.005 10.145 1.215 ;
      RECT 9.855 0.220 10.145 0.820 ;
    LAYER Metal2 ;
      POLYGON 13.245 0.355 13.245 0.555 13.290 0.555 13.290 2.925 13.490 2.925 13.490 0.555 13.535 0.555 13.535 0.355 ;
      POLYGON 16.125 0.355 16.125 0.555 16.170 0.555 16.170 1.455 16.370 1.455 16.370 0.555 16.415 0.555 16.415 0.355 ;
      POLYGON 24.330 0.965 24.330 3.225 24.285 3.225 24.285 3.425 24.575 3.425 24.575 3.225 24.530 3.225 24.530 0.965 ;
      POLYGON 28.740 2.635 28.740 3.225 28.695 3.225 28.695 3.425 28.985 3.425 28.985 3.225 28.940 3.225 28.940 2.635 ;
      POLYGON 33.615 0.355 33.615 0.555 33.660 0.555 33.660 1.505 33.860 1.505 33.860 0.555 33.905 0.555 33.905 0.355 ;
      POLYGON 35.520 0.570 35.520 3.225 35.475 3.225 35.475 3.425 35.765 3.425 35.765 3.225 35.720 3.225 35.720 0.570 ;
      POLYGON 36.030 2.705 36.030 3.225 35.985 3.225 35.985 3.425 36.275 3.425 36.275 3.225 36.230 3.225 36.230 2.705 ;
      POLYGON 37.050 1.405 37.050 3.225 37.005 3.225 37.005 3.425 37.295 3.425 37.295 3.225 37.250 3.225 37.250 1.405 ;
      POLYGON 4.935 0.355 4.935 0.555 4.980 0.555 4.980 3.320 5.180 3.320 5.180 0.555 5.225 0.555 5.225 0.355 ;
      POLYGON 6.465 0.355 6.465 0.555 6.510 0.555 6.510 1.075 6.710 1.075 6.710 0.555 6.755 0.555 6.755 0.355 ;
      RECT 1.055 0.720 1.255 2.090 ;
      RECT 1.465 0.980 1.665 1.700 ;
      RECT 1.465 2.190 1.665 3.060 ;
      RECT 10.920 0.670 11.120 2.240 ;
      RECT 11.430 0.670 11.630 1.830 ;
      RECT 12.780 1.165 12.980 2.240 ;
      RECT 13.800 0.570 14.000 3.320 ;
      RECT 14.310 0.670 14.510 2.480 ;
      RECT 16.170 1.950 16.370 2.925 ;
      RECT 16.680 0.570 16.880 3.320 ;
      RECT 17.190 0.670 17.390 2.480 ;
      RECT 17.700 0.570 17.900 3.270 ;
      RECT 18.210 0.535 18.410 1.255 ;
      RECT 18.465 1.540 18.665 2.485 ;
      RECT 18.965 0.570 19.165 2.090 ;
      RECT 2.430 0.570 2.630 3.320 ;
      RECT 2.940 0.875 3.140 1.595 ;
      RECT 20.250 0.695 20.450 3.270 ;
      RECT 20.760 0.720 20.960 1.505 ;
      RECT 21.270 2.190 21.470 3.320 ;
      RECT 21.780 0.670 21.980 2.480 ;
      RECT 22.290 1.165 22.490 3.060 ;
      RECT 22.800 0.570 23.000 3.320 ;
      RECT 23.310 0.965 23.510 1.830 ;
      RECT 23.310 2.635 23.510 3.355 ;
      RECT 23.820 0.570 24.020 3.320 ;
      RECT 25.350 0.355 25.550 1.075 ;
      RECT 25.860 0.670 26.060 3.260 ;
      RECT 26.370 1.215 26.570 2.650 ;
      RECT 27.210 0.570 27.410 3.320 ;
      RECT 27.720 0.965 27.920 3.060 ;
      RECT 28.230 0.570 28.430 3.320 ;
      RECT 29.760 0.670 29.960 1.830 ;
      RECT 3.450 0.570 3.650 3.260 ;
      RECT 3.960 0.570 4.160 3.320 ;
      RECT 30.270 0.670 30.470 3.260 ;
      RECT 30.780 0.785 30.980 1.505 ;
      RECT 31.620 1.540 31.820 2.925 ;
      RECT 32.130 0.720 32.330 1.455 ;
      RECT 32.130 2.190 32.330 3.320 ;
      RECT 32.640 0.570 32.840 2.480 ;
      RECT 33.150 0.670 33.350 3.260 ;
      RECT 34.500 1.215 34.700 2.240 ;
      RECT 35.010 0.670 35.210 3.260 ;
      RECT 36.030 1.110 36.230 1.830 ;
      RECT 36.540 0.720 36.740 2.925 ;
      RECT 37.560 0.620 37.760 3.270 ;
      RECT 4.470 0.965 4.670 3.060 ;
      RECT 5.490 1.130 5.690 2.925 ;
      RECT 6.000 0.965 6.200 2.650 ;
      RECT 7.020 0.670 7.220 3.170 ;
      RECT 7.530 1.405 7.730 2.240 ;
      RECT 8.370 0.570 8.570 3.320 ;
      RECT 8.880 0.965 9.080 3.060 ;
      RECT 9.390 0.570 9.590 3.320 ;
      RECT 9.900 0.700 10.100 1.420 ;
      RECT 9.900 2.360 10.100 3.080 ;
    LAYER Metal3 ;
      RECT 1.010 0.765 21.005 0.965 ;
      RECT 1.420 1.175 3.185 1.375 ;
      RECT 1.420 2.815 27.965 3.015 ;
      RECT 18.420 1.585 23.555 1.785 ;
      RECT 23.775 0.765 36.785 0.965 ;
      RECT 24.285 3.225 37.295 3.425 ;
      RECT 28.185 1.585 36.275 1.785 ;
      RECT 3.405 1.995 7.775 2.195 ;
      RECT 4.935 0.355 33.905 0.555 ;
      RECT 5.445 1.175 31.025 1.375 ;
      RECT 5.955 2.405 26.615 2.605 ;
      RECT 6.975 1.585 11.675 1.785 ;
      RECT 9.345 1.995 34.745 2.195 ;
  END
END rh_dfrbpq_1

END LIBRARY
