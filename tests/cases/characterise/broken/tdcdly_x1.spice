* tdcdly_x1 whose NMOS names a model that the kit does not have
.subckt tdcdly_x1 A Y VDD VSS
XN1 mid A VSS VSS sg13_lv_nothing w=0.5u l=0.13u
XP1 mid A VDD VDD sg13_lv_pmos w=0.76u l=0.13u
XN2 Y mid VSS VSS sg13_lv_nothing w=0.74u l=0.13u
XP2 Y mid VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ends
