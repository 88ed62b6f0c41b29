* Case of tests/sizing.test: subcircuit headers the bench must read or refuse; no devices
.subckt kit_like Q CLK D
+ RESET_B VDD VSS
.ends
.subckt scan_like Q CLK D RESET_B SCD SCE VDD VSS
.ends
.subckt no_q D CLK VDD VSS
.ends
.subckt twice D CLK Q d VDD VSS
.ends
