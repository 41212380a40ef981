# mutex_1.lef written by ipctune.views from the layout database
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO mutex_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN mutex_1 0 0 ;
  SIZE 5.980 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ipc12t ;
  PIN R1
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1875 ;
    PORT
      LAYER li1 ;
        RECT 0.820 0.310 1.020 1.520 ;
    END
  END R1
  PIN R2
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1875 ;
    PORT
      LAYER li1 ;
        RECT 4.960 0.310 5.160 1.520 ;
    END
  END R2
  PIN G1
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3794 ;
    PORT
      LAYER li1 ;
        RECT 3.580 2.145 3.780 3.305 ;
    END
  END G1
  PIN G2
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3794 ;
    PORT
      LAYER li1 ;
        RECT 2.200 2.145 2.400 3.305 ;
    END
  END G2
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 5.980 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 5.980 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.100 5.980 0.100 ;
      RECT 0.000 3.980 5.980 4.180 ;
      RECT 0.360 0.760 0.560 1.090 ;
      RECT 0.360 0.760 0.560 3.305 ;
      RECT 0.360 2.145 1.480 2.345 ;
      RECT 0.360 2.635 0.560 3.305 ;
      RECT 0.525 0.310 0.855 0.510 ;
      RECT 0.590 0.310 1.020 0.510 ;
      RECT 0.820 2.635 1.020 3.305 ;
      RECT 0.820 2.635 1.020 4.080 ;
      RECT 0.985 1.730 1.315 1.930 ;
      RECT 1.050 1.730 4.700 1.930 ;
      RECT 1.280 0.000 1.480 1.090 ;
      RECT 1.280 0.760 1.480 1.090 ;
      RECT 1.280 2.145 1.480 3.750 ;
      RECT 1.280 2.635 1.480 3.305 ;
      RECT 1.280 3.550 4.010 3.750 ;
      RECT 1.740 0.760 1.940 1.090 ;
      RECT 1.740 0.760 1.940 1.520 ;
      RECT 1.740 1.320 2.860 1.520 ;
      RECT 2.200 0.000 2.400 1.090 ;
      RECT 2.200 0.760 2.400 1.090 ;
      RECT 2.200 2.145 2.860 2.345 ;
      RECT 2.200 2.635 2.400 3.305 ;
      RECT 2.595 1.320 2.925 1.520 ;
      RECT 2.595 2.145 2.925 2.345 ;
      RECT 2.660 0.310 2.860 1.520 ;
      RECT 2.660 0.310 3.090 0.510 ;
      RECT 2.825 0.310 3.155 0.510 ;
      RECT 3.285 1.320 3.615 1.520 ;
      RECT 3.285 2.145 3.615 2.345 ;
      RECT 3.350 1.320 4.240 1.520 ;
      RECT 3.350 2.145 3.780 2.345 ;
      RECT 3.580 0.000 3.780 1.090 ;
      RECT 3.580 0.760 3.780 1.090 ;
      RECT 3.580 2.635 3.780 3.305 ;
      RECT 3.745 3.550 4.075 3.780 ;
      RECT 4.040 0.760 4.240 1.090 ;
      RECT 4.040 0.760 4.240 1.520 ;
      RECT 4.500 0.000 4.700 1.090 ;
      RECT 4.500 0.760 4.700 1.090 ;
      RECT 4.500 1.730 4.700 3.305 ;
      RECT 4.500 2.145 5.620 2.345 ;
      RECT 4.500 2.635 4.700 3.305 ;
      RECT 4.960 0.310 5.390 0.510 ;
      RECT 4.960 2.635 5.160 3.305 ;
      RECT 4.960 2.635 5.160 4.080 ;
      RECT 5.125 0.310 5.455 0.510 ;
      RECT 5.420 0.760 5.620 1.090 ;
      RECT 5.420 0.760 5.620 3.305 ;
      RECT 5.420 2.635 5.620 3.305 ;
  END
END mutex_1

END LIBRARY
