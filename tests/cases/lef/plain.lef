VERSION 5.7 ;
MACRO case_cell
  CLASS CORE ;
  SIZE 1.380 BY 2.720 ;
  PIN Y
    PORT
      LAYER li1 ;
        RECT 0.845 0.255 1.015 2.465 ;
    END
  END Y
END case_cell
END LIBRARY
