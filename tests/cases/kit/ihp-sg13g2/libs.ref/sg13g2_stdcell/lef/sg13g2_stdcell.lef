VERSION 5.8 ;
MACRO tiny_inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.44 BY 3.78 ;
  SITE CoreSite ;
END tiny_inv_1
END LIBRARY
