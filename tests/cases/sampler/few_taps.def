VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN gird_sampler ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 68080 32640 ) ;
ROW ROW_0 gird 4600 5440 N DO 128 BY 1 STEP 460 0 ;
COMPONENTS 5 ;
    - TAP_0_31 gird_tap_1 + FIRM ( 18860 5440 ) N ;
    - inv0 gird_inv_2 + PLACED ( 4600 5440 ) N ;
    - inv1 gird_inv_2 + PLACED ( 6440 5440 ) N ;
    - FILLER_0_0 gird_fill_1 + PLACED ( 8280 5440 ) N ;
    - FILLER_0_1 gird_fill_1 + PLACED ( 8740 5440 ) N ;
END COMPONENTS
END DESIGN
