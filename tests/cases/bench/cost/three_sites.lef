# three_sites.lef  inv_1 exactly three 0.46 um sites wide
VERSION 5.7 ;
MACRO inv_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.380 BY 4.080 ;
  SITE ipc12t ;
END inv_1

END LIBRARY
