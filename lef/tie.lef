# tie.lef written by ipctune.views from the layout database
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO tie
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN tie 0 0 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ipc12t ;
  PIN HI
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.2520 ;
    PORT
      LAYER li1 ;
        RECT 0.360 2.515 0.560 3.780 ;
    END
  END HI
  PIN LO
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.1260 ;
    PORT
      LAYER li1 ;
        RECT 0.820 0.310 1.020 1.100 ;
    END
  END LO
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 1.380 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 1.380 4.320 ;
    END
  END VPWR
  OBS
    LAYER li1 ;
      RECT 0.000 -0.100 1.380 0.100 ;
      RECT 0.000 3.980 1.380 4.180 ;
      RECT 0.100 1.715 0.300 2.715 ;
      RECT 0.100 1.715 0.560 1.915 ;
      RECT 0.100 2.515 0.560 2.715 ;
      RECT 0.360 0.000 0.560 1.080 ;
      RECT 0.360 0.750 0.560 1.080 ;
      RECT 0.360 1.300 0.560 1.915 ;
      RECT 0.360 1.300 0.855 1.500 ;
      RECT 0.360 2.620 0.560 3.290 ;
      RECT 0.525 2.115 1.280 2.315 ;
      RECT 0.820 0.750 1.020 1.080 ;
      RECT 0.820 0.900 1.280 1.100 ;
      RECT 0.820 2.620 1.020 3.290 ;
      RECT 0.820 2.620 1.020 4.080 ;
      RECT 1.080 0.900 1.280 2.315 ;
  END
END tie

END LIBRARY
