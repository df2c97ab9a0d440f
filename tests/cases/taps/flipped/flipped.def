VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN flipped ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 18400 10880 ) ;
ROW ROW_0 gird 0 0 N DO 40 BY 1 STEP 460 0 ;
ROW ROW_1 gird 0 5440 FS DO 40 BY 1 STEP 460 0 ;
COMPONENTS 4 ;
    - tap_0 tiny_tap + FIXED ( 0 0 ) N ;
    - tap_1_left tiny_tap + FIXED ( 0 5440 ) FS ;
    - tap_1_right tiny_tap + FIXED ( 16560 5440 ) FS ;
    - inv tiny_inv + PLACED ( 2760 5440 ) FS ;
END COMPONENTS
END DESIGN
