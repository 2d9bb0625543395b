VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE UdselSite
  CLASS CORE ;
  SYMMETRY X ;
  SIZE 0.480 BY 7.560 ;
END UdselSite
MACRO udsel_bias
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN udsel_bias 0 0 ;
  SIZE 68.640 BY 7.560 ;
  SYMMETRY X ;
  SITE UdselSite ;
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 39.800 0.950 42.200 1.150 ;
    END
  END PD
  PIN VB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 33.120 0.530 35.520 0.730 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.170 68.640 7.560 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 68.640 0.860 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.860 68.640 7.170 ;
    LAYER Metal2 ;
      RECT 1.110 0.105 66.480 7.455 ;
    LAYER Metal3 ;
      RECT 0.000 0.530 33.120 0.730 ;
      RECT 15.415 3.050 34.260 3.250 ;
      RECT 18.535 3.890 41.540 4.090 ;
      RECT 19.320 2.210 53.425 2.410 ;
      RECT 28.945 0.950 33.195 1.150 ;
      RECT 35.520 0.530 68.640 0.730 ;
      RECT 39.190 0.950 39.800 1.150 ;
      RECT 42.200 0.950 42.805 1.150 ;
      RECT 47.535 1.370 49.205 1.570 ;
      RECT 50.555 1.370 52.065 1.570 ;
  END
END udsel_bias

MACRO udsel_cml2cmos12
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN udsel_cml2cmos12 0 0 ;
  SIZE 116.640 BY 7.560 ;
  SYMMETRY X ;
  SITE UdselSite ;
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 75.235 1.370 75.955 1.570 ;
    END
  END A_N
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 40.685 1.370 41.405 1.570 ;
    END
  END A_P
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 64.645 3.470 67.045 3.670 ;
    END
  END PD
  PIN VB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 57.120 0.530 59.520 0.730 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.170 116.640 7.560 ;
    END
  END VCC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 98.250 2.630 100.650 2.830 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 116.640 0.860 ;
    END
  END VSS
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 101.370 4.730 103.770 4.930 ;
    END
  END Z
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.860 116.640 7.170 ;
    LAYER Metal2 ;
      RECT 3.080 0.105 114.480 7.455 ;
    LAYER Metal3 ;
      RECT 0.000 0.530 57.120 0.730 ;
      RECT 14.575 6.830 111.860 7.030 ;
      RECT 15.745 5.990 57.850 6.190 ;
      RECT 17.300 3.050 89.095 3.250 ;
      RECT 18.565 3.470 64.645 3.670 ;
      RECT 25.165 2.630 87.100 2.830 ;
      RECT 28.675 4.310 96.435 4.510 ;
      RECT 41.260 1.790 87.510 1.990 ;
      RECT 41.670 1.370 46.985 1.570 ;
      RECT 53.390 1.370 67.170 1.570 ;
      RECT 59.520 0.530 116.640 0.730 ;
      RECT 67.045 3.470 113.125 3.670 ;
      RECT 69.655 1.370 74.970 1.570 ;
      RECT 91.965 6.410 106.150 6.610 ;
      RECT 95.700 2.630 98.250 2.830 ;
      RECT 100.260 4.730 101.370 4.930 ;
      RECT 100.650 2.630 103.195 2.830 ;
      RECT 103.770 4.730 104.885 4.930 ;
  END
END udsel_cml2cmos12

MACRO udsel_cmos2cml
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN udsel_cmos2cml 0 0 ;
  SIZE 84.960 BY 7.560 ;
  SYMMETRY X ;
  SITE UdselSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 16.220 2.210 18.620 2.410 ;
    END
  END A
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 35.280 6.410 37.680 6.610 ;
    END
  END PD
  PIN VB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 41.280 0.530 43.680 0.730 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.170 84.960 7.560 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 84.960 0.860 ;
    END
  END VSS
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 54.160 0.950 55.575 1.150 ;
    END
  END Z_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 29.385 0.950 30.800 1.150 ;
    END
  END Z_P
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.860 84.960 7.170 ;
    LAYER Metal2 ;
      RECT 1.885 0.105 74.570 7.455 ;
    LAYER Metal3 ;
      RECT 0.000 0.530 41.280 0.730 ;
      RECT 2.250 1.790 48.075 1.990 ;
      RECT 2.695 2.630 37.175 2.830 ;
      RECT 6.605 0.950 23.875 1.150 ;
      RECT 7.050 6.410 35.280 6.610 ;
      RECT 15.095 2.210 16.220 2.410 ;
      RECT 18.620 2.210 19.740 2.410 ;
      RECT 20.770 6.830 71.275 7.030 ;
      RECT 24.350 1.370 47.070 1.570 ;
      RECT 24.760 4.730 61.325 4.930 ;
      RECT 28.565 5.570 58.595 5.770 ;
      RECT 37.680 6.410 65.915 6.610 ;
      RECT 42.950 2.630 68.875 2.830 ;
      RECT 43.680 0.530 84.960 0.730 ;
  END
END udsel_cmos2cml

MACRO udsel_decap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN udsel_decap 0 0 ;
  SIZE 9.600 BY 7.560 ;
  SYMMETRY X ;
  SITE UdselSite ;
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.170 9.600 7.560 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 9.600 0.860 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.860 9.600 7.170 ;
    LAYER Metal2 ;
      RECT 1.090 0.105 2.535 7.455 ;
  END
END udsel_decap

MACRO udsel_dff_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN udsel_dff_x1 0 0 ;
  SIZE 166.080 BY 7.560 ;
  SYMMETRY X ;
  SITE UdselSite ;
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.215 6.410 14.615 6.610 ;
    END
  END CK_N
  PIN CK_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.215 6.830 14.615 7.030 ;
    END
  END CK_P
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 37.560 3.470 38.280 3.670 ;
    END
  END D_N
  PIN D_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 28.320 6.830 29.040 7.030 ;
    END
  END D_P
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 116.270 0.950 118.670 1.150 ;
    END
  END PD
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 76.225 5.990 78.625 6.190 ;
    END
  END Q_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 77.205 4.310 79.605 4.510 ;
    END
  END Q_P
  PIN VB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 81.840 0.530 84.240 0.730 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.170 166.080 7.560 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 166.080 0.860 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.860 166.080 7.170 ;
    LAYER Metal2 ;
      RECT 1.995 0.105 164.085 7.455 ;
    LAYER Metal3 ;
      RECT 0.000 0.530 81.840 0.730 ;
      RECT 1.950 6.410 12.215 6.610 ;
      RECT 3.015 2.210 164.130 2.410 ;
      RECT 4.490 3.470 36.395 3.670 ;
      RECT 8.650 1.370 49.795 1.570 ;
      RECT 11.190 6.830 12.215 7.030 ;
      RECT 14.615 6.410 24.880 6.610 ;
      RECT 14.615 6.830 15.640 7.030 ;
      RECT 17.235 3.050 99.945 3.250 ;
      RECT 17.890 5.150 69.235 5.350 ;
      RECT 22.050 2.630 82.635 2.830 ;
      RECT 30.635 5.570 71.120 5.770 ;
      RECT 36.105 6.830 61.880 7.030 ;
      RECT 64.130 5.990 76.225 6.190 ;
      RECT 68.290 4.310 77.205 4.510 ;
      RECT 78.625 5.990 90.720 6.190 ;
      RECT 79.605 4.310 88.520 4.510 ;
      RECT 84.240 0.530 166.080 0.730 ;
      RECT 94.430 6.830 161.590 7.030 ;
      RECT 96.315 3.470 162.245 3.670 ;
      RECT 102.060 4.310 115.450 4.510 ;
      RECT 111.660 0.950 116.270 1.150 ;
      RECT 118.670 0.950 123.280 1.150 ;
      RECT 120.175 1.370 132.345 1.570 ;
  END
END udsel_dff_x1

MACRO udsel_div2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN udsel_div2_x1 0 0 ;
  SIZE 166.080 BY 7.560 ;
  SYMMETRY X ;
  SITE UdselSite ;
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 18.915 4.730 21.315 4.930 ;
    END
  END CK_N
  PIN CK_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 18.915 4.310 21.315 4.510 ;
    END
  END CK_P
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 116.945 1.370 119.345 1.570 ;
    END
  END PD
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 52.085 6.410 54.485 6.610 ;
    END
  END Q_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 55.435 4.730 57.835 4.930 ;
    END
  END Q_P
  PIN VB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 81.840 0.530 84.240 0.730 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.170 166.080 7.560 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 166.080 0.860 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.860 166.080 7.170 ;
    LAYER Metal2 ;
      RECT 1.995 0.105 163.640 7.455 ;
    LAYER Metal3 ;
      RECT 0.000 0.530 81.840 0.730 ;
      RECT 1.950 3.050 161.590 3.250 ;
      RECT 3.835 3.890 163.065 4.090 ;
      RECT 4.490 1.370 93.905 1.570 ;
      RECT 8.650 4.730 18.915 4.930 ;
      RECT 11.190 5.150 75.935 5.350 ;
      RECT 15.350 2.210 89.335 2.410 ;
      RECT 17.890 4.310 18.915 4.510 ;
      RECT 21.315 4.310 22.340 4.510 ;
      RECT 21.315 4.730 31.580 4.930 ;
      RECT 23.935 6.830 163.475 7.030 ;
      RECT 24.590 1.790 57.315 1.990 ;
      RECT 28.750 5.990 43.095 6.190 ;
      RECT 35.450 4.730 55.435 4.930 ;
      RECT 37.990 6.410 52.085 6.610 ;
      RECT 48.850 4.310 100.170 4.510 ;
      RECT 54.485 6.410 68.580 6.610 ;
      RECT 57.835 4.730 77.820 4.930 ;
      RECT 58.090 0.950 103.190 1.150 ;
      RECT 84.240 0.530 166.080 0.730 ;
      RECT 94.900 5.570 115.040 5.770 ;
      RECT 111.660 1.370 116.945 1.570 ;
      RECT 118.465 5.570 132.345 5.770 ;
      RECT 119.345 1.370 124.630 1.570 ;
  END
END udsel_div2_x1

MACRO udsel_drv_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN udsel_drv_x2 0 0 ;
  SIZE 87.840 BY 7.560 ;
  SYMMETRY X ;
  SITE UdselSite ;
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 85.090 6.830 85.810 7.030 ;
    END
  END A_N
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.030 6.830 2.750 7.030 ;
    END
  END A_P
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 15.390 2.210 17.790 2.410 ;
    END
  END PD
  PIN VB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 42.720 0.530 45.120 0.730 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.170 87.840 7.560 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 87.840 0.860 ;
    END
  END VSS
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.865 6.830 6.585 7.030 ;
    END
  END Z_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 81.255 6.830 81.975 7.030 ;
    END
  END Z_P
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.860 87.840 7.170 ;
    LAYER Metal2 ;
      RECT 2.075 0.105 85.765 7.455 ;
    LAYER Metal3 ;
      RECT 0.000 0.530 42.720 0.730 ;
      RECT 5.865 3.050 81.975 3.250 ;
      RECT 9.925 1.370 63.040 1.570 ;
      RECT 10.390 2.210 15.390 2.410 ;
      RECT 17.790 2.210 22.790 2.410 ;
      RECT 18.730 0.950 27.370 1.150 ;
      RECT 25.795 6.830 41.870 7.030 ;
      RECT 28.255 2.210 43.655 2.410 ;
      RECT 45.120 0.530 87.840 0.730 ;
      RECT 45.415 2.210 49.100 2.410 ;
  END
END udsel_drv_x2

MACRO udsel_drv_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN udsel_drv_x4 0 0 ;
  SIZE 157.920 BY 7.560 ;
  SYMMETRY X ;
  SITE UdselSite ;
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 155.090 5.150 155.810 5.350 ;
    END
  END A_N
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.110 5.150 2.830 5.350 ;
    END
  END A_P
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 23.890 1.790 26.290 1.990 ;
    END
  END PD
  PIN VB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 77.760 0.530 80.160 0.730 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.170 157.920 7.560 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 157.920 0.860 ;
    END
  END VSS
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 9.640 5.150 10.360 5.350 ;
    END
  END Z_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 147.560 5.150 148.280 5.350 ;
    END
  END Z_P
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.860 157.920 7.170 ;
    LAYER Metal2 ;
      RECT 2.155 0.105 155.765 7.455 ;
    LAYER Metal3 ;
      RECT 0.000 0.530 77.760 0.730 ;
      RECT 9.640 2.630 148.280 2.830 ;
      RECT 16.965 1.370 57.340 1.570 ;
      RECT 17.820 1.790 23.890 1.990 ;
      RECT 26.290 1.790 32.360 1.990 ;
      RECT 28.285 0.950 113.660 1.150 ;
      RECT 58.185 4.310 86.100 4.510 ;
      RECT 59.825 5.150 75.060 5.350 ;
      RECT 80.160 0.530 157.920 0.730 ;
      RECT 81.480 5.990 95.475 6.190 ;
  END
END udsel_drv_x4

MACRO udsel_ef_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN udsel_ef_x1 0 0 ;
  SIZE 93.120 BY 7.560 ;
  SYMMETRY X ;
  SITE UdselSite ;
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 90.410 1.370 91.130 1.570 ;
    END
  END A_N
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.990 1.370 2.710 1.570 ;
    END
  END A_P
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 61.570 1.370 63.970 1.570 ;
    END
  END PD
  PIN VB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 45.360 0.530 47.760 0.730 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.170 93.120 7.560 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 93.120 0.860 ;
    END
  END VSS
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 85.980 2.630 88.380 2.830 ;
    END
  END Z_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 4.740 2.630 7.140 2.830 ;
    END
  END Z_P
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.860 93.120 7.170 ;
    LAYER Metal2 ;
      RECT 2.035 0.105 91.085 7.455 ;
    LAYER Metal3 ;
      RECT 0.000 0.530 45.360 0.730 ;
      RECT 3.875 2.630 4.740 2.830 ;
      RECT 7.140 2.630 8.000 2.830 ;
      RECT 8.940 4.310 19.900 4.510 ;
      RECT 11.520 5.570 81.140 5.770 ;
      RECT 12.695 2.210 78.735 2.410 ;
      RECT 17.725 3.050 74.165 3.250 ;
      RECT 47.760 0.530 93.120 0.730 ;
      RECT 49.425 3.890 59.815 4.090 ;
      RECT 56.800 1.370 61.570 1.570 ;
      RECT 63.970 1.370 68.740 1.570 ;
      RECT 75.760 1.370 84.180 1.570 ;
      RECT 85.120 2.630 85.980 2.830 ;
      RECT 88.380 2.630 89.245 2.830 ;
  END
END udsel_ef_x1

MACRO udsel_ef_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN udsel_ef_x2 0 0 ;
  SIZE 137.760 BY 7.560 ;
  SYMMETRY X ;
  SITE UdselSite ;
  PIN A_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 134.880 2.210 135.600 2.410 ;
    END
  END A_N
  PIN A_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.160 2.210 2.880 2.410 ;
    END
  END A_P
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 36.960 4.310 39.360 4.510 ;
    END
  END PD
  PIN VB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 67.680 0.530 70.080 0.730 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.170 137.760 7.560 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 137.760 0.860 ;
    END
  END VSS
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 127.440 0.950 129.840 1.150 ;
    END
  END Z_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.920 0.950 10.320 1.150 ;
    END
  END Z_P
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.860 137.760 7.170 ;
    LAYER Metal2 ;
      RECT 2.205 0.105 135.555 7.455 ;
    LAYER Metal3 ;
      RECT 0.000 0.530 67.680 0.730 ;
      RECT 5.995 0.950 7.920 1.150 ;
      RECT 10.320 0.950 12.250 1.150 ;
      RECT 12.780 5.570 27.330 5.770 ;
      RECT 15.445 0.950 117.755 1.150 ;
      RECT 18.220 1.790 120.215 1.990 ;
      RECT 26.485 2.630 111.275 2.830 ;
      RECT 31.010 4.310 36.960 4.510 ;
      RECT 39.360 4.310 45.310 4.510 ;
      RECT 39.525 3.890 54.915 4.090 ;
      RECT 70.080 0.530 137.760 0.730 ;
      RECT 114.820 5.150 124.980 5.350 ;
      RECT 125.510 0.950 127.440 1.150 ;
      RECT 129.840 0.950 131.765 1.150 ;
  END
END udsel_ef_x2

MACRO udsel_fill1
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN udsel_fill1 0 0 ;
  SIZE 0.480 BY 7.560 ;
  SYMMETRY X Y ;
  SITE UdselSite ;
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.170 0.480 7.560 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 0.480 0.860 ;
    END
  END VSS
  OBS
  END
END udsel_fill1

MACRO udsel_fill2
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN udsel_fill2 0 0 ;
  SIZE 0.960 BY 7.560 ;
  SYMMETRY X Y ;
  SITE UdselSite ;
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.170 0.960 7.560 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 0.960 0.860 ;
    END
  END VSS
  OBS
  END
END udsel_fill2

MACRO udsel_fill4
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN udsel_fill4 0 0 ;
  SIZE 1.920 BY 7.560 ;
  SYMMETRY X Y ;
  SITE UdselSite ;
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.170 1.920 7.560 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 1.920 0.860 ;
    END
  END VSS
  OBS
  END
END udsel_fill4

MACRO udsel_fill8
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN udsel_fill8 0 0 ;
  SIZE 3.840 BY 7.560 ;
  SYMMETRY X Y ;
  SITE UdselSite ;
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.170 3.840 7.560 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 3.840 0.860 ;
    END
  END VSS
  OBS
  END
END udsel_fill8

MACRO udsel_guard
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN udsel_guard 0 0 ;
  SIZE 3.840 BY 7.560 ;
  SYMMETRY X ;
  SITE UdselSite ;
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.170 3.840 7.560 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 3.840 0.860 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.860 3.840 7.170 ;
  END
END udsel_guard

MACRO udsel_latch_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN udsel_latch_x1 0 0 ;
  SIZE 93.600 BY 7.560 ;
  SYMMETRY X ;
  SITE UdselSite ;
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 90.745 5.570 91.465 5.770 ;
    END
  END CK_N
  PIN CK_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.135 5.570 2.855 5.770 ;
    END
  END CK_P
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 64.130 6.410 64.850 6.610 ;
    END
  END D_N
  PIN D_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 28.750 6.410 29.470 6.610 ;
    END
  END D_P
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 52.805 2.630 55.205 2.830 ;
    END
  END PD
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 42.010 1.370 44.410 1.570 ;
    END
  END Q_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 49.190 2.210 51.590 2.410 ;
    END
  END Q_P
  PIN VB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 45.600 0.530 48.000 0.730 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.170 93.600 7.560 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 93.600 0.860 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.860 93.600 7.170 ;
    LAYER Metal2 ;
      RECT 2.180 0.105 91.420 7.455 ;
    LAYER Metal3 ;
      RECT 0.000 0.530 45.600 0.730 ;
      RECT 4.020 4.730 89.580 4.930 ;
      RECT 4.675 3.890 63.160 4.090 ;
      RECT 16.885 0.950 70.080 1.150 ;
      RECT 21.375 1.790 46.740 1.990 ;
      RECT 24.195 2.630 52.805 2.830 ;
      RECT 31.505 1.370 42.010 1.570 ;
      RECT 38.685 2.210 49.190 2.410 ;
      RECT 39.750 6.830 88.925 7.030 ;
      RECT 44.410 1.370 54.915 1.570 ;
      RECT 45.385 5.570 74.070 5.770 ;
      RECT 48.000 0.530 93.600 0.730 ;
      RECT 51.590 2.210 62.095 2.410 ;
      RECT 55.205 2.630 83.815 2.830 ;
      RECT 75.065 3.890 82.550 4.090 ;
  END
END udsel_latch_x1

MACRO udsel_latch_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN udsel_latch_x2 0 0 ;
  SIZE 127.680 BY 7.560 ;
  SYMMETRY X ;
  SITE UdselSite ;
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 124.960 3.050 125.680 3.250 ;
    END
  END CK_N
  PIN CK_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.000 3.050 2.720 3.250 ;
    END
  END CK_P
  PIN D_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 74.010 3.890 74.730 4.090 ;
    END
  END D_N
  PIN D_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 52.950 3.890 53.670 4.090 ;
    END
  END D_P
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 106.440 4.730 108.840 4.930 ;
    END
  END PD
  PIN Q_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 61.165 5.990 63.565 6.190 ;
    END
  END Q_N
  PIN Q_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 64.115 2.210 66.515 2.410 ;
    END
  END Q_P
  PIN VB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 62.640 0.530 65.040 0.730 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.170 127.680 7.560 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 127.680 0.860 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.860 127.680 7.170 ;
    LAYER Metal2 ;
      RECT 2.045 0.105 125.635 7.455 ;
    LAYER Metal3 ;
      RECT 0.000 0.530 62.640 0.730 ;
      RECT 5.835 3.050 121.845 3.250 ;
      RECT 6.390 6.410 70.895 6.610 ;
      RECT 35.470 4.310 62.345 4.510 ;
      RECT 36.205 1.790 111.605 1.990 ;
      RECT 41.450 5.990 61.165 6.190 ;
      RECT 44.400 2.210 64.115 2.410 ;
      RECT 48.235 3.470 121.290 3.670 ;
      RECT 61.500 5.150 95.735 5.350 ;
      RECT 63.565 5.990 83.280 6.190 ;
      RECT 65.040 0.530 127.680 0.730 ;
      RECT 66.515 2.210 86.230 2.410 ;
      RECT 97.030 2.210 105.060 2.410 ;
      RECT 101.270 4.730 106.440 4.930 ;
      RECT 108.840 4.730 114.010 4.930 ;
  END
END udsel_latch_x2

MACRO udsel_ls12
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN udsel_ls12 0 0 ;
  SIZE 72.960 BY 7.560 ;
  SYMMETRY X ;
  SITE UdselSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 41.400 5.150 43.800 5.350 ;
    END
  END A
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 5.390 5.570 7.790 5.770 ;
    END
  END PD
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.170 72.960 7.560 ;
    END
  END VCC
  PIN VDD
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER Metal3 ;
        RECT 44.905 3.890 46.570 4.090 ;
    END
  END VDD
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 72.960 0.860 ;
    END
  END VSS
  PIN Z
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 65.780 2.210 68.180 2.410 ;
    END
  END Z
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.860 72.960 7.170 ;
    LAYER Metal2 ;
      RECT 1.500 0.105 70.795 7.455 ;
    LAYER Metal3 ;
      RECT 2.275 3.890 28.060 4.090 ;
      RECT 2.720 5.570 5.390 5.770 ;
      RECT 7.790 5.570 10.465 5.770 ;
      RECT 9.730 1.370 69.440 1.570 ;
      RECT 13.500 0.530 60.725 0.730 ;
      RECT 22.180 5.150 41.400 5.350 ;
      RECT 24.005 3.050 48.955 3.250 ;
      RECT 43.800 5.150 63.015 5.350 ;
      RECT 45.315 6.410 61.750 6.610 ;
      RECT 65.380 2.210 65.780 2.410 ;
      RECT 68.180 2.210 68.585 2.410 ;
  END
END udsel_ls12

MACRO udsel_mux2_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN udsel_mux2_x1 0 0 ;
  SIZE 93.600 BY 7.560 ;
  SYMMETRY X ;
  SITE UdselSite ;
  PIN D0_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 90.745 0.950 91.465 1.150 ;
    END
  END D0_N
  PIN D0_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.135 0.950 2.855 1.150 ;
    END
  END D0_P
  PIN D1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 81.025 0.950 81.745 1.150 ;
    END
  END D1_N
  PIN D1_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.855 0.950 12.575 1.150 ;
    END
  END D1_P
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 37.595 5.990 39.995 6.190 ;
    END
  END PD
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 74.325 4.730 75.045 4.930 ;
    END
  END S_N
  PIN S_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 18.555 4.730 19.275 4.930 ;
    END
  END S_P
  PIN VB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 45.600 0.530 48.000 0.730 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.170 93.600 7.560 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 93.600 0.860 ;
    END
  END VSS
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 7.210 6.830 9.610 7.030 ;
    END
  END Z_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 83.990 6.830 86.390 7.030 ;
    END
  END Z_P
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.860 93.600 7.170 ;
    LAYER Metal2 ;
      RECT 2.180 0.105 91.420 7.455 ;
    LAYER Metal3 ;
      RECT 0.000 0.530 45.600 0.730 ;
      RECT 3.610 2.210 89.990 2.410 ;
      RECT 4.020 6.830 7.210 7.030 ;
      RECT 9.610 6.830 12.800 7.030 ;
      RECT 13.740 3.050 79.860 3.250 ;
      RECT 20.440 3.890 73.160 4.090 ;
      RECT 24.550 5.150 33.375 5.350 ;
      RECT 25.405 5.990 37.595 6.190 ;
      RECT 34.260 0.950 45.675 1.150 ;
      RECT 39.280 1.370 57.955 1.570 ;
      RECT 39.995 5.990 52.185 6.190 ;
      RECT 47.270 2.630 55.145 2.830 ;
      RECT 48.000 0.530 93.600 0.730 ;
      RECT 80.800 6.830 83.990 7.030 ;
      RECT 86.390 6.830 89.580 7.030 ;
  END
END udsel_mux2_x1

MACRO udsel_mux2_x2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN udsel_mux2_x2 0 0 ;
  SIZE 127.680 BY 7.560 ;
  SYMMETRY X ;
  SITE UdselSite ;
  PIN D0_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 124.960 0.950 125.680 1.150 ;
    END
  END D0_N
  PIN D0_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.000 0.950 2.720 1.150 ;
    END
  END D0_P
  PIN D1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 111.390 1.790 112.110 1.990 ;
    END
  END D1_N
  PIN D1_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 15.570 1.790 16.290 1.990 ;
    END
  END D1_P
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 39.200 2.210 41.600 2.410 ;
    END
  END PD
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 102.840 0.950 103.560 1.150 ;
    END
  END S_N
  PIN S_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 24.120 0.950 24.840 1.150 ;
    END
  END S_P
  PIN VB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 62.640 0.530 65.040 0.730 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.170 127.680 7.560 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 127.680 0.860 ;
    END
  END VSS
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 12.120 0.950 14.520 1.150 ;
    END
  END Z_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 113.160 0.950 115.560 1.150 ;
    END
  END Z_P
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.860 127.680 7.170 ;
    LAYER Metal2 ;
      RECT 2.045 0.105 125.635 7.455 ;
    LAYER Metal3 ;
      RECT 0.000 0.530 62.640 0.730 ;
      RECT 5.835 6.830 121.845 7.030 ;
      RECT 6.390 0.950 12.120 1.150 ;
      RECT 14.520 0.950 20.250 1.150 ;
      RECT 19.405 3.050 108.275 3.250 ;
      RECT 27.955 4.730 99.725 4.930 ;
      RECT 33.570 2.210 39.200 2.410 ;
      RECT 34.335 0.950 69.925 1.150 ;
      RECT 41.315 1.790 50.550 1.990 ;
      RECT 41.600 2.210 47.225 2.410 ;
      RECT 49.385 5.990 61.790 6.190 ;
      RECT 65.040 0.530 127.680 0.730 ;
      RECT 65.335 1.790 68.610 1.990 ;
      RECT 107.430 0.950 113.160 1.150 ;
      RECT 115.560 0.950 121.290 1.150 ;
  END
END udsel_mux2_x2

MACRO udsel_mux2_x4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN udsel_mux2_x4 0 0 ;
  SIZE 216.960 BY 7.560 ;
  SYMMETRY X ;
  SITE UdselSite ;
  PIN D0_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 214.130 0.950 214.850 1.150 ;
    END
  END D0_N
  PIN D0_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 2.110 0.950 2.830 1.150 ;
    END
  END D0_P
  PIN D1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 191.840 1.370 192.560 1.570 ;
    END
  END D1_N
  PIN D1_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 24.400 1.370 25.120 1.570 ;
    END
  END D1_P
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 152.195 3.470 154.595 3.670 ;
    END
  END PD
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 124.200 5.990 124.920 6.190 ;
    END
  END S_N
  PIN S_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 92.040 5.990 92.760 6.190 ;
    END
  END S_P
  PIN VB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 107.280 0.530 109.680 0.730 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.170 216.960 7.560 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 216.960 0.860 ;
    END
  END VSS
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 18.165 5.570 20.565 5.770 ;
    END
  END Z_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 196.395 5.570 198.795 5.770 ;
    END
  END Z_P
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.860 216.960 7.170 ;
    LAYER Metal2 ;
      RECT 2.155 0.105 214.805 7.455 ;
    LAYER Metal3 ;
      RECT 0.000 0.530 107.280 0.730 ;
      RECT 3.900 1.790 213.060 1.990 ;
      RECT 10.200 5.570 18.165 5.770 ;
      RECT 20.565 5.570 28.530 5.770 ;
      RECT 31.930 6.410 185.030 6.610 ;
      RECT 61.115 4.310 108.830 4.510 ;
      RECT 88.865 0.950 162.180 1.150 ;
      RECT 94.240 6.830 127.605 7.030 ;
      RECT 104.290 2.630 132.775 2.830 ;
      RECT 109.680 0.530 216.960 0.730 ;
      RECT 129.720 3.050 150.685 3.250 ;
      RECT 143.290 3.470 152.195 3.670 ;
      RECT 154.595 3.470 163.505 3.670 ;
      RECT 188.430 5.570 196.395 5.770 ;
      RECT 198.795 5.570 206.760 5.770 ;
  END
END udsel_mux2_x4

MACRO udsel_mux2l_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN udsel_mux2l_x1 0 0 ;
  SIZE 167.520 BY 7.560 ;
  SYMMETRY X ;
  SITE UdselSite ;
  PIN CK_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 94.505 1.370 95.225 1.570 ;
    END
  END CK_N
  PIN CK_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 72.295 1.370 73.015 1.570 ;
    END
  END CK_P
  PIN D0_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 113.945 1.370 114.665 1.570 ;
    END
  END D0_N
  PIN D0_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 52.855 1.370 53.575 1.570 ;
    END
  END D0_P
  PIN D1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 101.205 6.830 101.925 7.030 ;
    END
  END D1_N
  PIN D1_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 65.595 6.830 66.315 7.030 ;
    END
  END D1_P
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 81.885 4.730 84.285 4.930 ;
    END
  END PD
  PIN S_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 120.645 1.370 121.365 1.570 ;
    END
  END S_N
  PIN S_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 46.155 1.370 46.875 1.570 ;
    END
  END S_P
  PIN VB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 82.560 0.530 84.960 0.730 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.170 167.520 7.560 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 167.520 0.860 ;
    END
  END VSS
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 83.830 3.050 86.230 3.250 ;
    END
  END Z_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 81.290 5.150 83.690 5.350 ;
    END
  END Z_P
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.860 167.520 7.170 ;
    LAYER Metal2 ;
      RECT 2.200 0.105 165.320 7.455 ;
    LAYER Metal3 ;
      RECT 0.000 0.530 82.560 0.730 ;
      RECT 2.155 5.150 81.290 5.350 ;
      RECT 4.040 1.790 163.480 1.990 ;
      RECT 4.695 3.050 83.830 3.250 ;
      RECT 8.865 6.830 33.020 7.030 ;
      RECT 9.520 3.890 132.255 4.090 ;
      RECT 9.930 5.570 93.340 5.770 ;
      RECT 19.115 3.470 119.480 3.670 ;
      RECT 24.205 0.950 123.845 1.150 ;
      RECT 34.750 2.630 133.570 2.830 ;
      RECT 37.735 4.730 81.885 4.930 ;
      RECT 48.695 6.410 100.040 6.610 ;
      RECT 54.330 5.990 118.825 6.190 ;
      RECT 55.395 4.310 88.525 4.510 ;
      RECT 74.835 6.830 87.460 7.030 ;
      RECT 78.995 2.210 112.125 2.410 ;
      RECT 83.690 5.150 162.825 5.350 ;
      RECT 84.285 4.730 128.435 4.930 ;
      RECT 84.960 0.530 167.520 0.730 ;
      RECT 86.230 3.050 165.365 3.250 ;
  END
END udsel_mux2l_x1

MACRO udsel_mux4_x1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN udsel_mux4_x1 0 0 ;
  SIZE 239.520 BY 7.560 ;
  SYMMETRY X ;
  SITE UdselSite ;
  PIN D0_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 11.315 5.570 12.035 5.770 ;
    END
  END D0_N
  PIN D0_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 1.645 5.570 2.365 5.770 ;
    END
  END D0_P
  PIN D1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 24.285 0.950 25.005 1.150 ;
    END
  END D1_N
  PIN D1_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 15.475 0.950 16.195 1.150 ;
    END
  END D1_P
  PIN D2_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 57.785 4.730 58.505 4.930 ;
    END
  END D2_N
  PIN D2_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 48.975 0.950 49.695 1.150 ;
    END
  END D2_P
  PIN D3_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 71.185 0.950 71.905 1.150 ;
    END
  END D3_N
  PIN D3_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 62.375 0.950 63.095 1.150 ;
    END
  END D3_P
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 159.680 5.990 162.080 6.190 ;
    END
  END PD
  PIN S0_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 60.510 1.790 62.910 1.990 ;
    END
  END S0_N
  PIN S0_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 51.270 2.210 53.670 2.410 ;
    END
  END S0_P
  PIN S1_N
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 131.485 1.790 132.205 1.990 ;
    END
  END S1_N
  PIN S1_P
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 122.245 4.310 122.965 4.510 ;
    END
  END S1_P
  PIN VB
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 118.560 0.530 120.960 0.730 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.170 239.520 7.560 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 239.520 0.860 ;
    END
  END VSS
  PIN Z_N
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 123.045 0.950 125.445 1.150 ;
    END
  END Z_N
  PIN Z_P
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 124.435 2.210 126.835 2.410 ;
    END
  END Z_P
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.860 239.520 7.170 ;
    LAYER Metal2 ;
      RECT 2.120 0.105 237.400 7.455 ;
    LAYER Metal3 ;
      RECT 0.000 0.530 118.560 0.730 ;
      RECT 3.960 5.150 35.865 5.350 ;
      RECT 4.615 1.370 139.635 1.570 ;
      RECT 8.775 2.630 134.975 2.830 ;
      RECT 17.360 4.310 31.705 4.510 ;
      RECT 28.875 2.210 51.270 2.410 ;
      RECT 30.760 3.050 175.240 3.250 ;
      RECT 38.115 1.790 60.510 1.990 ;
      RECT 42.275 5.570 234.905 5.770 ;
      RECT 44.160 3.470 235.970 3.670 ;
      RECT 50.040 6.410 145.675 6.610 ;
      RECT 50.860 3.890 82.765 4.090 ;
      RECT 53.670 2.210 76.065 2.410 ;
      RECT 57.150 6.830 141.015 7.030 ;
      RECT 62.910 1.790 85.305 1.990 ;
      RECT 64.260 4.310 78.605 4.510 ;
      RECT 77.660 4.730 180.600 4.930 ;
      RECT 97.350 3.890 129.665 4.090 ;
      RECT 98.415 0.950 123.045 1.150 ;
      RECT 102.575 2.210 124.435 2.410 ;
      RECT 110.750 1.790 125.505 1.990 ;
      RECT 120.960 0.530 239.520 0.730 ;
      RECT 124.560 4.310 237.445 4.510 ;
      RECT 125.445 0.950 150.075 1.150 ;
      RECT 126.835 2.210 148.695 2.410 ;
      RECT 153.560 6.830 187.245 7.030 ;
      RECT 154.005 5.990 159.680 6.190 ;
      RECT 161.610 0.950 192.380 1.150 ;
      RECT 162.080 5.990 167.755 6.190 ;
  END
END udsel_mux4_x1

MACRO udsel_replica
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN udsel_replica 0 0 ;
  SIZE 97.920 BY 7.560 ;
  SYMMETRY X ;
  SITE UdselSite ;
  PIN PD
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 33.520 0.950 35.920 1.150 ;
    END
  END PD
  PIN VB
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 47.760 0.530 50.160 0.730 ;
    END
  END VB
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.170 97.920 7.560 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 97.920 0.860 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.860 97.920 7.170 ;
    LAYER Metal2 ;
      RECT 2.030 0.105 95.890 7.455 ;
    LAYER Metal3 ;
      RECT 0.000 0.530 47.760 0.730 ;
      RECT 1.985 2.210 36.670 2.410 ;
      RECT 3.460 3.050 94.460 3.250 ;
      RECT 7.755 4.730 54.345 4.930 ;
      RECT 8.610 0.950 33.520 1.150 ;
      RECT 15.160 1.790 63.620 1.990 ;
      RECT 15.160 3.470 20.015 3.670 ;
      RECT 16.685 3.890 18.495 4.090 ;
      RECT 19.725 2.630 21.535 2.830 ;
      RECT 21.245 5.570 35.220 5.770 ;
      RECT 23.655 3.890 53.880 4.090 ;
      RECT 24.855 6.410 75.410 6.610 ;
      RECT 28.030 2.630 93.395 2.830 ;
      RECT 34.930 3.470 95.935 3.670 ;
      RECT 35.920 0.950 60.825 1.150 ;
      RECT 43.580 6.830 53.470 7.030 ;
      RECT 49.430 2.210 74.015 2.410 ;
      RECT 50.160 0.530 97.920 0.730 ;
  END
END udsel_replica

MACRO udsel_tap
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN udsel_tap 0 0 ;
  SIZE 3.840 BY 7.560 ;
  SYMMETRY X ;
  SITE UdselSite ;
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.170 3.840 7.560 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 3.840 0.860 ;
    END
  END VSS
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.860 3.840 7.170 ;
    LAYER Metal2 ;
      RECT 1.820 5.185 2.020 7.455 ;
  END
END udsel_tap

MACRO udsel_term100
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN udsel_term100 0 0 ;
  SIZE 103.680 BY 7.560 ;
  SYMMETRY X ;
  SITE UdselSite ;
  PIN PD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 49.840 5.990 52.240 6.190 ;
    END
  END PD
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.170 103.680 7.560 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 103.680 0.860 ;
    END
  END VSS
  PIN Z_N
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.640 6.410 9.040 6.610 ;
    END
  END Z_N
  PIN Z_P
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 94.640 6.410 97.040 6.610 ;
    END
  END Z_P
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.860 103.680 7.170 ;
    LAYER Metal2 ;
      RECT 5.755 1.555 97.925 7.455 ;
    LAYER Metal3 ;
      RECT 5.710 6.410 6.640 6.610 ;
      RECT 6.120 5.150 72.040 5.350 ;
      RECT 9.040 6.410 9.970 6.610 ;
      RECT 28.810 5.990 49.840 6.190 ;
      RECT 29.540 4.730 97.560 4.930 ;
      RECT 52.240 5.990 73.275 6.190 ;
      RECT 93.710 6.410 94.640 6.610 ;
      RECT 97.040 6.410 97.970 6.610 ;
  END
END udsel_term100

MACRO udsel_term50
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN udsel_term50 0 0 ;
  SIZE 103.680 BY 7.560 ;
  SYMMETRY X ;
  SITE UdselSite ;
  PIN PD
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 49.840 1.790 52.240 1.990 ;
    END
  END PD
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 7.170 103.680 7.560 ;
    END
  END VCC
  PIN VSS
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER Metal1 ;
        RECT 0.000 0.000 103.680 0.860 ;
    END
  END VSS
  PIN Z_N
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 6.120 3.470 7.920 3.670 ;
    END
  END Z_N
  PIN Z_P
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal3 ;
        RECT 95.760 3.470 97.560 3.670 ;
    END
  END Z_P
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.860 103.680 7.170 ;
    LAYER Metal2 ;
      RECT 6.165 0.485 97.515 7.455 ;
    LAYER Metal3 ;
      RECT 6.120 0.530 97.560 0.730 ;
      RECT 28.810 1.790 49.840 1.990 ;
      RECT 52.240 1.790 73.275 1.990 ;
  END
END udsel_term50
END LIBRARY
