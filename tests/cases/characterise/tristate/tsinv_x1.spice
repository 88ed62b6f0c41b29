* Tri-state inverter of kit devices for the characteriser's tests: Y = !A while EN is high
.subckt tsinv_x1 A EN Y VDD VSS
XNI ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XPI ENB EN VDD VDD sg13_lv_pmos w=0.44u l=0.13u ng=1 m=1
XNA Y A n1 VSS sg13_lv_nmos w=0.56u l=0.13u ng=1 m=1
XNE n1 EN VSS VSS sg13_lv_nmos w=0.56u l=0.13u ng=1 m=1
XPA Y A p1 VDD sg13_lv_pmos w=0.98u l=0.13u ng=1 m=1
XPE p1 ENB VDD VDD sg13_lv_pmos w=0.98u l=0.13u ng=1 m=1
.ends
