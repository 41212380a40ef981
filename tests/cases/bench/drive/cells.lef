# cells.lef  sizes of our cells for the area table, as the generators draw them
VERSION 5.7 ;
MACRO inv_4
  SIZE 2.760 BY 4.080 ;
END inv_4
MACRO buf_2
  SIZE 2.300 BY 4.080 ;
END buf_2
MACRO tie
  SIZE 1.380 BY 4.080 ;
END tie
MACRO c2_2
  SIZE 4.600 BY 4.080 ;
END c2_2
END LIBRARY
