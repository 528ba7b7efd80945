# Written by scripts/site_lef.tcl from rules/template.tcl. Do not edit.
VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

SITE cinder_bit
  CLASS CORE ;
  SYMMETRY X Y ;
  SIZE 0.340 BY 3.400 ;
END cinder_bit

END LIBRARY
