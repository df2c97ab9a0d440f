# site of the GIRD library: 0.46 um wide and 16 tracks of 0.34 um tall (template/gird.toml)
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE gird
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.46 BY 5.44 ;
END gird

END LIBRARY
