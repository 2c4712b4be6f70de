VERSION 5.7 ;
MACRO nokit_inv_1
  CLASS CORE ;
END nokit_inv_1
END LIBRARY
