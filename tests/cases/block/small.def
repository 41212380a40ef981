VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN small ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 20000 16320 ) ;
ROW ROW_0 ipc12t 4600 4080 N DO 20 BY 1 STEP 460 0 ;
ROW ROW_1 ipc12t 4600 8160 FS DO 20 BY 1 STEP 460 0 ;
COMPONENTS 4 ;
    - tap0 tap + SOURCE DIST + FIXED ( 4600 4080 ) N ;
    - filler fill + SOURCE DIST + PLACED ( 5060 4080 ) N ;
    - inv0 inv_1 + PLACED ( 6440 4080 ) N ;
    - c2 c2_1 + PLACED ( 8280 8160 ) FS ;
END COMPONENTS
NETS 2 ;
    - a ( inv0 Y ) ( c2 A ) + USE SIGNAL
      + ROUTED met1 ( 6900 4590 ) ( 9430 * )
      NEW met2 ( 9430 4590 ) ( * 8670 )
      NEW li1 ( 6900 4590 ) L1M1_PR_MR
      NEW met1 ( 9430 4590 ) M1M2_PR ;
    - b ( c2 Y ) + USE SIGNAL
      + ROUTED met1 ( 10000 9000 ) ( 11000 * ) ( * 10000 ) ;
END NETS
END DESIGN
