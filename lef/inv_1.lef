# inv_1.lef written by ipctune.views from the layout database
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  FOREIGN inv_1 0 0 ;
  SIZE 1.380 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ipc12t ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.2235 ;
    PORT
      LAYER li1 ;
        RECT 0.360 1.335 0.560 2.190 ;
    END
  END A
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.4470 ;
    PORT
      LAYER li1 ;
        RECT 0.820 0.310 1.020 1.510 ;
    END
  END Y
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
      RECT 0.360 0.000 0.560 1.135 ;
      RECT 0.360 0.805 0.560 1.135 ;
      RECT 0.360 1.710 0.855 1.910 ;
      RECT 0.360 2.390 0.560 3.400 ;
      RECT 0.360 2.390 0.560 4.080 ;
      RECT 0.820 0.805 1.020 1.135 ;
      RECT 0.820 1.310 1.280 1.510 ;
      RECT 0.820 2.110 1.020 3.400 ;
      RECT 0.820 2.110 1.280 2.310 ;
      RECT 0.820 2.390 1.020 3.400 ;
      RECT 1.080 1.310 1.280 2.310 ;
  END
END inv_1

END LIBRARY
