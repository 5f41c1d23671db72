VERSION 5.8 ;

MACRO pvr_probe_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 1.92 BY 7.56 ;
  SITE pvr_site_dh ;
END pvr_probe_1

END LIBRARY
