# tumble_maj3_1 at 23.5872 um2, equal to its kit construction
VERSION 5.7 ;
MACRO tumble_maj3_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 6.240 BY 3.780 ;
  SYMMETRY X Y ;
  SITE CoreSite ;
  PIN X
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal1 ;
        RECT 0.160 0.660 0.420 3.230 ;
    END
  END X
END tumble_maj3_1
END LIBRARY
