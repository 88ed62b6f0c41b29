# Case of tests/sizing.test: macros with a good, a missing and a garbled SIZE
VERSION 5.7 ;
MACRO nosize_x1
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SITE TundraSite ;
END nosize_x1
MACRO tdcsmp_x1
  CLASS CORE ;
  FOREIGN tdcsmp_x1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 4.320 BY 7.560 ;
  SITE TundraSite ;
END tdcsmp_x1
MACRO garbled_x1
  CLASS CORE ;
  SIZE 4.32x BY 7.56 ;
END garbled_x1
END LIBRARY
