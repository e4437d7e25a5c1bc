# excerpt of a technology LEF, the DC limits that the density measurement reads
VERSION 5.7 ;
PROPERTYDEFINITIONS
  LAYER LEF58_TYPE STRING ;
END PROPERTYDEFINITIONS
LAYER mcon
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.36 ; # mA per via
END mcon
LAYER met1
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2.8 ; # mA/um
  ACCURRENTDENSITY RMS 6.1 ; # mA/um
END met1
LAYER via
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.29 ;
END via
LAYER met2
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 2.8 ;
  ACCURRENTDENSITY RMS 6.1 ;
END met2
LAYER via2
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.48 ;
END via2
LAYER met3
  TYPE ROUTING ;
  ACCURRENTDENSITY RMS 14.9 ;
  DCCURRENTDENSITY AVERAGE 6.8 ;
END met3
LAYER via3
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.48 ;
END via3
LAYER met4
  TYPE ROUTING ;
  DCCURRENTDENSITY AVERAGE 6.8 ;
END met4
END LIBRARY
