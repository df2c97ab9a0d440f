VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN gird_sampler ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 68080 32640 ) ;
COMPONENTS 3 ;
    - inv0 gird_inv_2 + PLACED ( 4600 5440 ) N ;
    - inv1 gird_inv_2 + PLACED ( 6440 5440 ) N ;
