VERSION 5.7 ;
MACRO good_cell
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.500 BY 2.000 ;
  PIN A
    DIRECTION INPUT ;
  END A
END good_cell
MACRO bad_size
  CLASS CORE ;
  SIZE 1.500 BY two ;
END bad_size
MACRO no_size
  CLASS CORE ;
END no_size
MACRO zero_size
  SIZE 0.000 BY 2.720 ;
END zero_size
END LIBRARY
