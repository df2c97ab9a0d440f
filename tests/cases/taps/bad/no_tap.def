VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN no_tap ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 18400 10880 ) ;
ROW ROW_0 gird 0 0 N DO 40 BY 1 STEP 460 0 ;
ROW ROW_1 gird 0 5440 FS DO 40 BY 1 STEP 460 0 ;
COMPONENTS 3 ;
    - tap tiny_tap + FIXED ( 0 0 ) N ;
    - inv_0 tiny_inv + PLACED ( 2760 0 ) N ;
    - inv_1 tiny_inv + PLACED ( 2760 5440 ) FS ;
END COMPONENTS
END DESIGN
