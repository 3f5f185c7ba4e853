VERSION 5.7 ;
MACRO nokit_inv_4
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
END nokit_inv_4
MACRO nokit_inv_40
  CLASS CORE ;
  SIZE 9.000 BY 2.720 ;
END nokit_inv_40
MACRO nokit_nosize
  CLASS CORE ;
END nokit_nosize
END LIBRARY
