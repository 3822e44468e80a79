VERSION 5.7 ;
MACRO case_pin_on_metal2
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 0.960 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.100 1.000 0.400 1.300 ;
      LAYER Metal2 ;
        RECT 0.100 1.000 0.400 1.300 ;
    END
  END A
END case_pin_on_metal2
END LIBRARY
