# case_xor2, a stand-in LEF for tests/datasheet.test
VERSION 5.7 ;
MACRO case_xor2
  CLASS CORE ;
  FOREIGN case_xor2 ;
  ORIGIN 0.000 0.000 ;
  SIZE 3.680 BY 2.720 ;
  SITE unithd ;
END case_xor2
END LIBRARY
