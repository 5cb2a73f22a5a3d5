MACRO sg13g2_inv_1
  CLASS CORE ;
END sg13g2_inv_1
