# LEF case of the follow_a case cell: a 1.38 by 2.72 um macro, area 3.7536 um2
VERSION 5.7 ;
MACRO follow_a
  CLASS CORE ;
  FOREIGN follow_a ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
END follow_a
END LIBRARY
