# rh_dfrbpq_1.lef: written by iterchain.lef from the drawn cell
VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO rh_dfrbpq_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN rh_dfrbpq_1 0 0 ;
  SIZE 39.840 BY 3.780 ;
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
        RECT 18.675 1.005 19.205 1.215 ;
        RECT 21.225 1.255 21.755 1.465 ;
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
        RECT 38.535 0.660 38.825 1.210 ;
        RECT 38.535 1.840 39.700 2.050 ;
        RECT 38.535 2.680 38.825 3.230 ;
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
        RECT 22.005 1.205 23.045 1.415 ;
        RECT 23.535 2.675 24.065 2.885 ;
        RECT 28.455 1.005 28.985 1.215 ;
        RECT 4.185 1.005 4.715 1.215 ;
        RECT 9.105 1.005 9.635 1.215 ;
    END
  END RESET_B
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 3.560 39.840 4.000 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 -0.220 39.840 0.220 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 10.125 1.005 10.655 1.215 ;
      RECT 10.365 0.220 10.655 0.820 ;
      RECT 11.385 0.605 11.675 0.920 ;
      RECT 11.895 0.605 12.185 0.920 ;
      RECT 13.245 1.205 14.285 1.415 ;
      RECT 13.755 0.220 14.045 0.820 ;
      RECT 13.755 2.675 14.285 2.885 ;
      RECT 13.755 3.070 14.045 3.560 ;
      RECT 14.265 0.505 14.555 0.820 ;
      RECT 14.265 3.065 14.555 3.380 ;
      RECT 14.775 0.605 15.065 0.920 ;
      RECT 16.635 0.220 16.925 0.820 ;
      RECT 16.635 1.205 17.165 1.415 ;
      RECT 16.635 2.675 17.165 2.885 ;
      RECT 16.635 3.070 16.925 3.560 ;
      RECT 17.145 0.505 17.435 0.820 ;
      RECT 17.145 3.065 17.435 3.380 ;
      RECT 17.655 0.605 17.945 0.920 ;
      RECT 18.165 0.505 18.455 0.820 ;
      RECT 18.165 2.680 18.455 3.230 ;
      RECT 18.435 2.235 19.220 2.445 ;
      RECT 18.675 0.220 18.965 0.820 ;
      RECT 19.430 0.505 19.720 0.820 ;
      RECT 19.930 1.840 36.530 2.050 ;
      RECT 2.385 0.610 2.675 1.160 ;
      RECT 2.385 2.230 17.945 2.440 ;
      RECT 2.385 2.730 2.675 3.280 ;
      RECT 2.895 0.220 3.185 0.820 ;
      RECT 2.895 3.010 3.185 3.560 ;
      RECT 20.185 0.220 20.475 0.820 ;
      RECT 20.185 2.680 20.475 3.560 ;
      RECT 20.715 0.630 21.005 0.945 ;
      RECT 20.715 2.680 21.005 3.230 ;
      RECT 20.970 2.230 22.535 2.440 ;
      RECT 21.225 0.220 21.515 0.920 ;
      RECT 21.225 3.010 21.515 3.560 ;
      RECT 21.735 3.065 22.025 3.380 ;
      RECT 22.245 0.605 22.535 0.920 ;
      RECT 22.245 3.070 22.535 3.560 ;
      RECT 23.265 0.505 23.555 0.820 ;
      RECT 23.265 3.065 23.555 3.380 ;
      RECT 23.775 0.220 24.065 0.820 ;
      RECT 23.775 1.005 24.305 1.215 ;
      RECT 23.775 3.070 24.065 3.560 ;
      RECT 24.030 2.230 33.905 2.440 ;
      RECT 24.285 0.505 24.575 0.820 ;
      RECT 24.285 3.065 24.575 3.380 ;
      RECT 24.555 1.005 25.085 1.215 ;
      RECT 24.795 0.220 25.085 0.820 ;
      RECT 25.815 0.605 26.105 0.920 ;
      RECT 26.325 0.605 26.615 0.920 ;
      RECT 26.325 3.010 26.615 3.325 ;
      RECT 26.595 1.255 27.125 1.465 ;
      RECT 26.835 0.220 27.125 0.945 ;
      RECT 26.835 3.010 27.125 3.560 ;
      RECT 28.185 0.505 28.475 0.820 ;
      RECT 28.185 1.450 29.240 1.660 ;
      RECT 28.185 3.065 28.475 3.380 ;
      RECT 28.695 0.220 28.985 0.820 ;
      RECT 28.695 3.070 28.985 3.560 ;
      RECT 28.965 2.675 30.005 2.885 ;
      RECT 29.205 0.505 29.495 0.820 ;
      RECT 29.205 3.065 29.495 3.380 ;
      RECT 29.715 0.220 30.005 0.820 ;
      RECT 3.405 0.505 3.695 0.820 ;
      RECT 3.405 3.010 3.695 3.325 ;
      RECT 3.915 0.505 4.205 0.820 ;
      RECT 3.915 1.450 4.970 1.660 ;
      RECT 3.915 3.065 4.205 3.380 ;
      RECT 30.735 0.605 31.025 0.920 ;
      RECT 31.245 0.605 31.535 0.920 ;
      RECT 31.245 3.010 31.535 3.325 ;
      RECT 31.515 1.255 32.045 1.465 ;
      RECT 31.755 0.220 32.045 0.945 ;
      RECT 31.755 3.010 32.045 3.560 ;
      RECT 32.595 2.675 33.125 2.885 ;
      RECT 32.595 3.070 32.885 3.560 ;
      RECT 33.105 0.220 33.395 0.820 ;
      RECT 33.105 1.205 33.635 1.415 ;
      RECT 33.105 3.065 33.395 3.380 ;
      RECT 33.615 0.505 33.905 0.820 ;
      RECT 34.125 0.605 34.415 0.920 ;
      RECT 34.125 3.010 34.415 3.325 ;
      RECT 34.395 1.255 34.925 1.465 ;
      RECT 34.635 0.220 34.925 0.945 ;
      RECT 34.635 3.010 34.925 3.560 ;
      RECT 35.475 0.220 35.765 0.945 ;
      RECT 35.475 1.255 36.005 1.465 ;
      RECT 35.475 3.010 35.765 3.560 ;
      RECT 35.985 0.605 36.275 0.920 ;
      RECT 35.985 3.010 36.275 3.325 ;
      RECT 36.495 0.505 36.785 0.820 ;
      RECT 36.765 1.205 37.295 1.415 ;
      RECT 37.005 0.220 37.295 0.820 ;
      RECT 37.005 3.065 37.295 3.380 ;
      RECT 37.275 2.675 37.805 2.885 ;
      RECT 37.515 3.070 37.805 3.560 ;
      RECT 38.025 0.220 38.315 1.210 ;
      RECT 38.025 1.445 38.555 1.655 ;
      RECT 38.025 2.680 38.315 3.560 ;
      RECT 4.425 0.220 4.715 0.820 ;
      RECT 4.425 3.070 4.715 3.560 ;
      RECT 4.695 2.675 5.735 2.885 ;
      RECT 4.935 0.505 5.225 0.820 ;
      RECT 4.935 3.065 5.225 3.380 ;
      RECT 5.205 1.005 6.245 1.215 ;
      RECT 5.445 0.220 5.735 0.820 ;
      RECT 6.465 0.605 6.755 0.920 ;
      RECT 6.720 1.840 19.720 2.050 ;
      RECT 6.975 0.605 7.265 0.920 ;
      RECT 6.975 2.920 7.265 3.235 ;
      RECT 7.245 1.445 7.775 1.655 ;
      RECT 7.485 0.220 7.775 1.210 ;
      RECT 7.485 2.920 7.775 3.560 ;
      RECT 8.835 0.505 9.125 0.820 ;
      RECT 8.835 1.450 9.890 1.660 ;
      RECT 8.835 3.065 9.125 3.380 ;
      RECT 9.345 0.220 9.635 0.820 ;
      RECT 9.345 3.070 9.635 3.560 ;
      RECT 9.615 2.675 10.655 2.885 ;
      RECT 9.855 0.505 10.145 0.820 ;
      RECT 9.855 3.065 10.145 3.380 ;
    LAYER Metal2 ;
      POLYGON 13.755 0.355 13.755 0.555 13.800 0.555 13.800 2.925 14.000 2.925 14.000 0.555 14.045 0.555 14.045 0.355 ;
      POLYGON 16.635 0.355 16.635 0.555 16.680 0.555 16.680 1.455 16.880 1.455 16.880 0.555 16.925 0.555 16.925 0.355 ;
      POLYGON 24.840 0.965 24.840 3.225 24.795 3.225 24.795 3.425 25.085 3.425 25.085 3.225 25.040 3.225 25.040 0.965 ;
      POLYGON 29.760 2.635 29.760 3.225 29.715 3.225 29.715 3.425 30.005 3.425 30.005 3.225 29.960 3.225 29.960 2.635 ;
      POLYGON 34.635 0.355 34.635 0.555 34.680 0.555 34.680 1.505 34.880 1.505 34.880 0.555 34.925 0.555 34.925 0.355 ;
      POLYGON 36.540 0.570 36.540 3.225 36.495 3.225 36.495 3.425 36.785 3.425 36.785 3.225 36.740 3.225 36.740 0.570 ;
      POLYGON 37.050 2.705 37.050 3.225 37.005 3.225 37.005 3.425 37.295 3.425 37.295 3.225 37.250 3.225 37.250 2.705 ;
      POLYGON 38.070 1.405 38.070 3.225 38.025 3.225 38.025 3.425 38.315 3.425 38.315 3.225 38.270 3.225 38.270 1.405 ;
      POLYGON 4.935 0.355 4.935 0.555 4.980 0.555 4.980 3.320 5.180 3.320 5.180 0.555 5.225 0.555 5.225 0.355 ;
      POLYGON 6.465 0.355 6.465 0.555 6.510 0.555 6.510 1.075 6.710 1.075 6.710 0.555 6.755 0.555 6.755 0.355 ;
      RECT 1.055 0.720 1.255 2.090 ;
      RECT 1.465 0.980 1.665 1.700 ;
      RECT 1.465 2.190 1.665 3.060 ;
      RECT 10.410 0.700 10.610 1.420 ;
      RECT 10.410 2.360 10.610 3.080 ;
      RECT 11.430 0.670 11.630 2.240 ;
      RECT 11.940 0.670 12.140 1.830 ;
      RECT 13.290 1.165 13.490 2.240 ;
      RECT 14.310 0.570 14.510 3.320 ;
      RECT 14.820 0.670 15.020 2.480 ;
      RECT 16.680 1.950 16.880 2.925 ;
      RECT 17.190 0.570 17.390 3.320 ;
      RECT 17.700 0.670 17.900 2.480 ;
      RECT 18.210 0.570 18.410 3.270 ;
      RECT 18.720 0.535 18.920 1.255 ;
      RECT 18.975 1.540 19.175 2.485 ;
      RECT 19.475 0.570 19.675 2.090 ;
      RECT 2.430 0.570 2.630 3.320 ;
      RECT 2.940 0.875 3.140 1.595 ;
      RECT 20.760 0.695 20.960 3.270 ;
      RECT 21.270 0.720 21.470 1.505 ;
      RECT 21.780 2.190 21.980 3.320 ;
      RECT 22.290 0.670 22.490 2.480 ;
      RECT 22.800 1.165 23.000 3.060 ;
      RECT 23.310 0.570 23.510 3.320 ;
      RECT 23.820 0.965 24.020 1.830 ;
      RECT 23.820 2.635 24.020 3.355 ;
      RECT 24.330 0.570 24.530 3.320 ;
      RECT 25.860 0.355 26.060 1.075 ;
      RECT 26.370 0.670 26.570 3.260 ;
      RECT 26.880 1.215 27.080 2.650 ;
      RECT 28.230 0.570 28.430 3.320 ;
      RECT 28.740 0.965 28.940 3.060 ;
      RECT 29.250 0.570 29.450 3.320 ;
      RECT 3.450 0.570 3.650 3.260 ;
      RECT 3.960 0.570 4.160 3.320 ;
      RECT 30.780 0.670 30.980 1.830 ;
      RECT 31.290 0.670 31.490 3.260 ;
      RECT 31.800 0.785 32.000 1.505 ;
      RECT 32.640 1.540 32.840 2.925 ;
      RECT 33.150 0.720 33.350 1.455 ;
      RECT 33.150 2.190 33.350 3.320 ;
      RECT 33.660 0.570 33.860 2.480 ;
      RECT 34.170 0.670 34.370 3.260 ;
      RECT 35.520 1.215 35.720 2.240 ;
      RECT 36.030 0.670 36.230 3.260 ;
      RECT 37.050 1.110 37.250 1.830 ;
      RECT 37.560 0.720 37.760 2.925 ;
      RECT 38.580 0.620 38.780 3.270 ;
      RECT 4.470 0.965 4.670 3.060 ;
      RECT 5.490 1.130 5.690 2.925 ;
      RECT 6.000 0.965 6.200 2.650 ;
      RECT 7.020 0.670 7.220 3.170 ;
      RECT 7.530 1.405 7.730 2.240 ;
      RECT 8.880 0.570 9.080 3.320 ;
      RECT 9.390 0.965 9.590 3.060 ;
      RECT 9.900 0.570 10.100 3.320 ;
    LAYER Metal3 ;
      RECT 1.010 0.765 21.515 0.965 ;
      RECT 1.420 1.175 3.185 1.375 ;
      RECT 1.420 2.815 28.985 3.015 ;
      RECT 18.930 1.585 24.065 1.785 ;
      RECT 24.285 0.765 37.805 0.965 ;
      RECT 24.795 3.225 38.315 3.425 ;
      RECT 29.205 1.585 37.295 1.785 ;
      RECT 3.405 1.995 7.775 2.195 ;
      RECT 4.935 0.355 34.925 0.555 ;
      RECT 5.445 1.175 32.045 1.375 ;
      RECT 5.955 2.405 27.125 2.605 ;
      RECT 6.975 1.585 12.185 1.785 ;
      RECT 9.855 1.995 35.765 2.195 ;
  END
END rh_dfrbpq_1

END LIBRARY
