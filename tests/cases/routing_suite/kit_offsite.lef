MACRO sg13g2_inv_1
  SIZE 0.96 BY 3.78 ;
END sg13g2_inv_1

MACRO sg13g2_odd_1
  SIZE 1.00 BY 3.78 ;
END sg13g2_odd_1
