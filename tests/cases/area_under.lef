# tumble_maj3_1 at 23.5772 um2, 0.01 um2 under its kit construction
VERSION 5.7 ;
MACRO tumble_maj3_1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 58.943 BY 0.400 ;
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
