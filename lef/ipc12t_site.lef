# ipc12t_site.lef written by ipctune.views from tech/ipc12t.yaml
VERSION 5.7 ;
SITE ipc12t
  SYMMETRY Y ;
  CLASS CORE ;
  SIZE 0.460 BY 4.080 ;
END ipc12t

END LIBRARY
