VERSION 5.7 ;
MACRO nokit_inv_1
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END nokit_inv_1
MACRO nokit_buf_2
  CLASS CORE ;
  SIZE 1.840 BY 2.720 ;
END nokit_buf_2
END LIBRARY
