VERSION 5.7 ;
MACRO case_inv
  CLASS CORE ;
  SIZE 0.920 BY 5.440 ;
END case_inv
MACRO case_kit_inv
  CLASS CORE ;
  SIZE 0.920 BY 2.720 ;
END case_kit_inv
END LIBRARY
