# LEF case of the follow_a case cell whose width reads 1.3.80
VERSION 5.7 ;
MACRO follow_a
  CLASS CORE ;
  FOREIGN follow_a ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.3.80 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
END follow_a
END LIBRARY
