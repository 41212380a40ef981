# buf_2.lef written by ipctune.views from the layout database
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO buf_2
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN buf_2 0 0 ;
  SIZE 2.760 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ipc12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.1995 ;
    PORT
      LAYER li1 ;
        RECT 0.820 0.310 1.020 1.550 ;
    END
  END A
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.3689 ;
    PORT
      LAYER li1 ;
        RECT 1.740 0.760 1.940 3.335 ;
    END
  END X
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 2.760 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.100 2.760 0.100 ;
      RECT 0.000 3.980 2.760 4.180 ;
      RECT 0.360 0.760 0.560 3.335 ;
      RECT 0.360 0.775 0.560 1.105 ;
      RECT 0.360 2.095 1.250 2.295 ;
      RECT 0.360 2.610 0.560 3.280 ;
      RECT 0.525 0.310 0.855 0.510 ;
      RECT 0.590 0.310 1.020 0.510 ;
      RECT 0.985 2.095 1.315 2.295 ;
      RECT 1.280 0.000 1.480 1.090 ;
      RECT 1.280 0.760 1.480 1.090 ;
      RECT 1.280 2.665 1.480 3.335 ;
      RECT 1.280 2.665 1.480 4.080 ;
      RECT 1.740 0.760 1.940 1.090 ;
      RECT 1.740 2.665 1.940 3.335 ;
      RECT 2.200 0.000 2.400 1.090 ;
      RECT 2.200 0.760 2.400 1.090 ;
      RECT 2.200 2.665 2.400 3.335 ;
      RECT 2.200 2.665 2.400 4.080 ;
  END
END buf_2

END LIBRARY
