# past_a_site.lef  inv_1 0.01 um wider than three sites
VERSION 5.7 ;
MACRO inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.390 BY 4.080 ;
  SITE ipc12t ;
END inv_1

END LIBRARY
