VERSION 5.7 ;
MACRO no_by
  SIZE 7.820 2.720 ;
END no_by
MACRO no_number
  SIZE wide BY 2.720 ;
END no_number
MACRO zero_width
  SIZE 0.000 BY 2.720 ;
END zero_width
MACRO negative_height
  SIZE 1.380 BY -2.720 ;
END negative_height
MACRO trailing
  SIZE 1.380 BY 2.720 ; 3.0
END trailing
MACRO two_sizes
  SIZE 1.380 BY 2.720 ;
  SIZE 1.840 BY 2.720 ;
END two_sizes
MACRO no_size
  CLASS CORE ;
END no_size
MACRO twice
  SIZE 1.380 BY 2.720 ;
END twice
MACRO twice
  SIZE 1.840 BY 2.720 ;
END twice
MACRO unended
  SIZE 1.380 BY 2.720 ;
