** tdcdly_x1 with pins A and Y swapped
.subckt tdcdly_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN1 mid Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
MP1 mid Y VDD VDD sg13_lv_pmos w=0.76u l=0.13u ng=1 m=1
MN2 A mid VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 A mid VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
