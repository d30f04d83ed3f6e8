# The LEF reader tests: a garbled number in met1
UNITS
  CAPACITANCE PICOFARADS 1 ;
  RESISTANCE OHMS 1 ;
END UNITS

LAYER met1
  TYPE ROUTING ;
  WIDTH 0.2 ;
  EDGECAPACITANCE 4O.567E-6 ;
END met1

END LIBRARY
