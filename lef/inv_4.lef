# inv_4.lef written by ipctune.views from the layout database
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO inv_4
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_4 0 0 ;
  SIZE 2.760 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ipc12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.6420 ;
    PORT
      LAYER li1 ;
        RECT 1.280 1.680 1.480 2.515 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.6634 ;
    PORT
      LAYER li1 ;
        RECT 1.740 0.750 1.940 3.385 ;
    END
  END Y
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
      RECT 0.360 0.000 0.560 1.080 ;
      RECT 0.360 0.750 0.560 1.080 ;
      RECT 0.360 2.715 0.560 3.385 ;
      RECT 0.360 2.715 0.560 4.080 ;
      RECT 0.820 0.750 1.020 1.080 ;
      RECT 0.820 0.750 1.020 3.385 ;
      RECT 0.820 1.280 1.940 1.480 ;
      RECT 0.820 2.715 1.020 3.385 ;
      RECT 1.280 0.000 1.480 1.080 ;
      RECT 1.280 0.750 1.480 1.080 ;
      RECT 1.280 2.715 1.480 3.385 ;
      RECT 1.280 2.715 1.480 4.080 ;
      RECT 1.740 0.750 1.940 1.080 ;
      RECT 1.740 2.715 1.940 3.385 ;
      RECT 2.200 0.000 2.400 1.080 ;
      RECT 2.200 0.750 2.400 1.080 ;
      RECT 2.200 2.715 2.400 3.385 ;
      RECT 2.200 2.715 2.400 4.080 ;
  END
END inv_4

END LIBRARY
