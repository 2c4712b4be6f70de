VERSION 5.7 ;
MACRO nokit_inv_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  SIZE 1.840 BY 2.720 ;
END nokit_inv_1
END LIBRARY
