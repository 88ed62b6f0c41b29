* A buffer from D to Q with tdcsmp_x1's ports, which is no flip-flop: CLK is left unconnected inside
.subckt tdcsmp_x1 D CLK Q VDD VSS
XN1 dn D VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1 m=1
XP1 dn D VDD VDD sg13_lv_pmos w=0.69u l=0.13u ng=1 m=1
XN2 Q dn VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XP2 Q dn VDD VDD sg13_lv_pmos w=0.74u l=0.13u ng=1 m=1
.ends
