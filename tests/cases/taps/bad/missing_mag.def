VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN missing_mag ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 18400 5440 ) ;
ROW ROW_0 gird 0 0 N DO 40 BY 1 STEP 460 0 ;
COMPONENTS 2 ;
    - tap tiny_tap + FIXED ( 0 0 ) N ;
    - nand tiny_nand2 + PLACED ( 2760 0 ) N ;
END COMPONENTS
END DESIGN
