* port order of tdcsmp_x1, as signoff extract writes it
.subckt tdcsmp_x1 D CLK Q VDD VSS
.ends
