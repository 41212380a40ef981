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
END DESIGN
