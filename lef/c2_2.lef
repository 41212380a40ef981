# c2_2.lef written by ipctune.views from the layout database
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO c2_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN c2_2 0 0 ;
  SIZE 4.600 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ipc12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3330 ;
    PORT
      LAYER li1 ;
        RECT 2.200 0.310 2.400 1.080 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3330 ;
    PORT
      LAYER li1 ;
        RECT 2.660 2.695 2.860 3.750 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3410 ;
    PORT
      LAYER li1 ;
        RECT 3.580 0.750 3.780 3.370 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.600 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 4.600 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.100 4.600 0.100 ;
      RECT 0.000 3.980 4.600 4.180 ;
      RECT 0.360 0.750 0.560 1.080 ;
      RECT 0.360 0.750 0.560 1.500 ;
      RECT 0.360 1.300 1.480 1.500 ;
      RECT 0.360 2.265 0.560 3.370 ;
      RECT 0.360 2.265 1.480 2.465 ;
      RECT 0.360 2.695 0.560 3.365 ;
      RECT 0.820 0.000 1.020 1.080 ;
      RECT 0.820 0.750 1.020 1.080 ;
      RECT 0.820 2.695 1.020 3.365 ;
      RECT 0.820 2.695 1.020 4.080 ;
      RECT 1.280 0.750 1.480 1.080 ;
      RECT 1.280 0.750 1.480 1.500 ;
      RECT 1.280 2.265 1.480 3.370 ;
      RECT 1.280 2.695 1.480 3.365 ;
      RECT 1.445 1.780 1.775 1.980 ;
      RECT 1.510 1.780 3.780 1.980 ;
      RECT 1.740 0.750 1.940 1.080 ;
      RECT 1.740 0.750 1.940 1.500 ;
      RECT 1.740 1.300 3.090 1.500 ;
      RECT 1.740 2.265 1.940 3.370 ;
      RECT 1.740 2.265 3.090 2.465 ;
      RECT 1.740 2.695 1.940 3.365 ;
      RECT 1.905 0.310 2.235 0.510 ;
      RECT 1.970 0.310 2.400 0.510 ;
      RECT 2.365 3.550 2.695 3.780 ;
      RECT 2.430 3.550 2.860 3.750 ;
      RECT 2.660 0.000 2.860 1.080 ;
      RECT 2.660 0.750 2.860 1.080 ;
      RECT 2.825 1.300 3.155 1.500 ;
      RECT 2.825 2.265 3.155 2.465 ;
      RECT 3.120 0.000 3.320 1.080 ;
      RECT 3.120 0.750 3.320 1.080 ;
      RECT 3.120 2.700 3.320 3.370 ;
      RECT 3.120 2.700 3.320 4.080 ;
      RECT 3.580 0.750 3.780 1.080 ;
      RECT 3.580 2.700 3.780 3.370 ;
      RECT 4.040 0.000 4.240 1.080 ;
      RECT 4.040 0.750 4.240 1.080 ;
      RECT 4.040 2.700 4.240 3.370 ;
      RECT 4.040 2.700 4.240 4.080 ;
  END
END c2_2

END LIBRARY
