VERSION 5.7 ;
MACRO cinder_endtap
  CLASS CORE WELLTAP ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.020 BY 3.400 ;
END cinder_endtap
MACRO cinder_tgff_1b
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 9.180 BY 3.400 ;
END cinder_tgff_1b
END LIBRARY
