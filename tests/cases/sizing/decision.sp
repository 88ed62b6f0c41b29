* second simulation of tdcsmp_x1: where Q ends with D rising tau ps from CLK's 50 % crossing
* tests/sizing.test fills in the corner, the netlist, tau and the step
HEADER
.param tau=TAU
.include "NETLIST"
xdut d clk q vdd vss tdcsmp_x1
vvdd vdd 0 {vdd}
vvss vss 0 0
* one pulse loads Q with 0, and CLK rises again across half VDD at 2.77333 ns
vclk clk 0 pwl(0 0 0.1n 0 0.166667n {vdd} 1.42n {vdd} 1.486667n 0 2.74n 0 2.806667n {vdd})
vd d 0 pwl(0 0 {2.77333n+tau*1p-33.3333p} 0 {2.77333n+tau*1p+33.3333p} {vdd})
cload q 0 3f
.option klu method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7 chgtol=1e-16
.tran 1p 4.06n 0 STEP
.meas tran q_end find v(q) at=4.06n
.meas tran q_before find v(q) at=2.77n
.control
set num_threads=1
.endc
.end
