VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN limit_over ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 18400 5440 ) ;
ROW ROW_0 gird 0 0 N DO 40 BY 1 STEP 460 0 ;
# inv is placed off the site grid, which brings its ndiff corner 2.7 nm over the 15 um limit
COMPONENTS 2 ;
    - tap tiny_tap + FIXED ( 0 0 ) N ;
    - inv tiny_inv + PLACED ( 14610 0 ) N ;
END COMPONENTS
END DESIGN
