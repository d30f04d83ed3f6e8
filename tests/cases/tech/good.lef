# Made-up technology for the LEF reader tests, round numbers only
VERSION 5.7 ;
BUSBITCHARS "[]" ;

UNITS
  TIME NANOSECONDS 1 ;
  CAPACITANCE PICOFARADS 1 ;
  RESISTANCE OHMS 1 ;
  DATABASE MICRONS 1000 ;
END UNITS

SITE core
  CLASS CORE ;
  SIZE 0.5 BY 2.5 ;
END core

LAYER nwell
  TYPE MASTERSLICE ;
  PROPERTY LEF58_TYPE "TYPE NWELL ;" ;
END nwell

LAYER li1
  TYPE ROUTING ;
  WIDTH 0.2 ;
  SPACINGTABLE
     PARALLELRUNLENGTH 0
     WIDTH 0 0.2 ;
  EDGECAPACITANCE 40E-6 ;
  CAPACITANCE CPERSQDIST 30E-6 ;
  RESISTANCE RPERSQ 10 ;
END li1

LAYER mcon
  TYPE CUT ;
  WIDTH 0.2 ;
  RESISTANCE 10.0 ;
END mcon

LAYER met1
  TYPE ROUTING ;
  WIDTH 0.2 ;   # minimum
  EDGECAPACITANCE 40E-6 ;
  CAPACITANCE CPERSQDIST 20E-6 ;
  RESISTANCE RPERSQ 0.1 ;
END met1

LAYER via
  TYPE CUT ;
  RESISTANCE 5.0 ;
END via

LAYER met2
  TYPE ROUTING ;
  WIDTH 0.2 ;
  EDGECAPACITANCE 40E-6 ;
  CAPACITANCE CPERSQDIST 10E-6 ;
  RESISTANCE RPERSQ 0.1 ;
END met2

LAYER via2
  TYPE CUT ;
  RESISTANCE 4.0 ;
END via2

LAYER met3
  TYPE ROUTING ;
  WIDTH 0.4 ;
  EDGECAPACITANCE 40E-6 ;
  CAPACITANCE CPERSQDIST 10E-6 ;
  RESISTANCE RPERSQ 0.05 ;
END met3

LAYER via3
  TYPE CUT ;
  RESISTANCE 4.0 ;
END via3

LAYER met4
  TYPE ROUTING ;
  WIDTH 0.4 ;
  EDGECAPACITANCE 40E-6 ;
  CAPACITANCE CPERSQDIST 10E-6 ;
  RESISTANCE RPERSQ 0.05 ;
END met4

LAYER via4
  TYPE CUT ;
  RESISTANCE 0.5 ;
END via4

LAYER met5
  TYPE ROUTING ;
  WIDTH 2.0 ;
  EDGECAPACITANCE 40E-6 ;
  CAPACITANCE CPERSQDIST 5E-6 ;
  RESISTANCE RPERSQ 0.02 ;
END met5

VIA M1M2 DEFAULT
  LAYER via ;
  RECT -0.1 -0.1 0.1 0.1 ;
  LAYER met1 ;
  RECT -0.2 -0.1 0.2 0.1 ;
END M1M2

END LIBRARY
