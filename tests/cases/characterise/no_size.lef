# LEF case of the follow_a case cell with no SIZE line
VERSION 5.7 ;
MACRO follow_a
  CLASS CORE ;
  FOREIGN follow_a ;
  ORIGIN 0.000 0.000 ;
  SYMMETRY X Y ;
  SITE unithd ;
END follow_a
END LIBRARY
