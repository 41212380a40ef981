# fill.lef written by ipctune.views from the layout database
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;
MACRO fill
  CLASS CORE SPACER ;
  ORIGIN 0 0 ;
  FOREIGN fill 0 0 ;
  SIZE 0.460 BY 4.080 ;
  SYMMETRY X Y ;
  SITE ipc12t ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 0.460 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 3.840 0.460 4.320 ;
    END
  END VPWR
END fill

END LIBRARY
