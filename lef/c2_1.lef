# c2_1.lef written by ipctune.views from the layout database
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO c2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN c2_1 0 0 ;
  SIZE 4.140 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ipc12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3780 ;
    PORT
      LAYER li1 ;
        RECT 1.280 1.680 1.480 2.020 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.3780 ;
    PORT
      LAYER li1 ;
        RECT 0.820 1.680 1.020 2.020 ;
    END
  END B
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3780 ;
    PORT
      LAYER li1 ;
        RECT 3.580 0.750 3.780 1.080 ;
    END
  END Y
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 4.140 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 4.140 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.100 4.140 0.100 ;
      RECT 0.000 3.980 4.140 4.180 ;
      RECT 0.360 0.750 0.560 1.080 ;
      RECT 0.360 0.750 0.560 1.480 ;
      RECT 0.360 1.280 1.940 1.480 ;
      RECT 0.360 2.220 0.560 3.290 ;
      RECT 0.360 2.220 1.940 2.420 ;
      RECT 0.360 2.620 0.560 3.290 ;
      RECT 0.525 1.710 1.020 1.910 ;
      RECT 0.820 0.000 1.020 1.080 ;
      RECT 0.820 0.750 1.020 1.080 ;
      RECT 0.820 2.620 1.020 3.290 ;
      RECT 0.820 2.620 1.020 4.080 ;
      RECT 1.280 0.000 1.480 1.080 ;
      RECT 1.280 0.750 1.480 1.080 ;
      RECT 1.280 1.710 1.705 1.910 ;
      RECT 1.280 2.620 1.480 3.290 ;
      RECT 1.280 2.620 1.480 4.080 ;
      RECT 1.740 0.750 1.940 1.080 ;
      RECT 1.740 0.750 1.940 1.480 ;
      RECT 1.740 2.220 1.940 3.290 ;
      RECT 1.740 2.620 1.940 3.290 ;
      RECT 1.905 1.710 4.040 1.910 ;
      RECT 2.200 0.750 2.400 1.080 ;
      RECT 2.200 0.750 2.400 1.500 ;
      RECT 2.200 1.300 3.615 1.500 ;
      RECT 2.200 2.115 2.400 3.290 ;
      RECT 2.200 2.115 3.615 2.315 ;
      RECT 2.200 2.620 2.400 3.290 ;
      RECT 3.120 0.000 3.320 1.080 ;
      RECT 3.120 0.750 3.320 1.080 ;
      RECT 3.120 2.620 3.320 3.290 ;
      RECT 3.120 2.620 3.320 4.080 ;
      RECT 3.580 0.880 4.040 1.080 ;
      RECT 3.580 2.620 3.780 3.290 ;
      RECT 3.580 2.620 4.040 2.820 ;
      RECT 3.840 0.880 4.040 2.820 ;
  END
END c2_1

END LIBRARY
