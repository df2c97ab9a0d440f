VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN far_second ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 18400 5440 ) ;
ROW ROW_0 gird 0 0 N DO 40 BY 1 STEP 460 0 ;
COMPONENTS 4 ;
    - near tiny_inv + PLACED ( 2760 0 ) N ;
    - far tiny_inv + PLACED ( 7360 0 ) N ;
    - tap_right tiny_tap + FIXED ( 16560 0 ) N ;
    - tap_left tiny_tap + FIXED ( 0 0 ) N ;
END COMPONENTS
END DESIGN
