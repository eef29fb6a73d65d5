VERSION 5.7 ;

LAYER via
  TYPE CUT ;
  WIDTH 0.15 ;
  RESISTANCE 4.50 ;
  DCCURRENTDENSITY AVERAGE 0.29 ;
END via

LAYER met2
  TYPE ROUTING ;
  WIDTH 0.14 ;
  RESISTANCE RPERSQ 0.125 ;
END met2

END LIBRARY
