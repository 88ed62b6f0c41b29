# Test input of tests/datasheet.test: the size of dcotrim_b3_x1 alone, a stand-in of 12 sites until the layout is drawn
MACRO dcotrim_b3_x1
  CLASS CORE ;
  SIZE 5.76 BY 7.56 ;
END dcotrim_b3_x1
