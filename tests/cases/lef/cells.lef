VERSION 5.7 ;
BUSBITCHARS "[]" ;
SITE unithd
  CLASS CORE ;
  SIZE 0.460 BY 2.720 ;
END unithd
MACRO buf_10
  CLASS CORE ;
  SIZE 9.660 BY 2.720 ;
END buf_10
MACRO buf_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ; # one site is 0.46 wide
  PIN A
    DIRECTION INPUT ;
  END A
  PIN buf_1_out
  END buf_1_out
END buf_1
MACRO thin
  SIZE 0.005 BY 2.720;
END thin
END LIBRARY
