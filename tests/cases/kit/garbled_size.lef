VERSION 5.7 ;
MACRO nokit_inv_1
  CLASS CORE ;
  SIZE 1.380 2.720 ;
END nokit_inv_1
END LIBRARY
