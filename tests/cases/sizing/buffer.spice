* Case of tests/sizing.test: two inverters from D to Q and one on CLK, so Q
* follows D whatever CLK does
.subckt buffer D CLK Q VDD VSS
XN1 dn D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XP1 dn D VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XN2 Q dn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XP2 Q dn VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XN3 ckn CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XP3 ckn CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
.ends
