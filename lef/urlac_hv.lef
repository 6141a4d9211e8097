# LEF site of the urlac row, written by urlac.layout.lef from rules/template.yaml; rebuild it with make cells
VERSION 5.8 ;

SITE urlac_hv
  CLASS CORE ;
  SYMMETRY Y ;
  SIZE 0.48 BY 6.72 ;
END urlac_hv

END LIBRARY
