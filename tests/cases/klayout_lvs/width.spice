** tdcdly_x1 with MN2 widened from 0.74u to 0.84u
.subckt tdcdly_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 mid A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP1 mid A VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
MN2 Y mid VSS VSS sg13_lv_nmos w=0.84u l=0.13u ng=1 m=1
MP2 Y mid VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
