VERSION 5.8 ;
SITE CoreSite
  CLASS CORE ;
  SIZE 0.48 BY 3.78 ;
END CoreSite

MACRO sg13g2_inv_1
  CLASS CORE ;
  SIZE 0.96 BY 3.78 ;
  SITE CoreSite ;
END sg13g2_inv_1

MACRO sg13g2_nand2_1
  CLASS CORE ;
  FOREIGN sg13g2_nand2_1 0 0 ;
  SIZE 1.44 BY 3.78 ;
  PIN A
    PORT
      LAYER Metal1 ;
        RECT 0.1 0.1 0.3 0.3 ;
    END
  END A
END sg13g2_nand2_1

END LIBRARY
