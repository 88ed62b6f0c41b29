* second simulation of tdcsmp_x1: clock to Q and energy, measured by ngspice itself
* tests/sizing.test fills in the corner and the netlist
HEADER
.include "NETLIST"
xdut d clk q vdd vss tdcsmp_x1
vvdd vdd 0 {vdd}
vvss vss 0 0
* 40 ps from 20 to 80 % is a 66.667 ps ramp; CLK crosses half VDD at
* 0.13333 ns and every 4 ns after, D 1 ns ahead of every second edge
vclk clk 0 pulse(0 {vdd} 0.1n 66.667p 66.667p 1.93333n 4n)
vd d 0 pulse(0 {vdd} 3.1n 66.667p 66.667p 3.93333n 8n)
cload q 0 3f
.option klu method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7 chgtol=1e-16
.tran 1p 16.1n 0 2p
* Q falls at the edge at 8.13 ns and rises at the one at 12.13 ns, and the
* charge spans these two whole cycles from 0.5 ns before the first
.meas tran fall_delay trig v(clk) val={0.5*vdd} td=8n rise=1 targ v(q) val={0.5*vdd} td=8n fall=1
.meas tran rise_delay trig v(clk) val={0.5*vdd} td=12n rise=1 targ v(q) val={0.5*vdd} td=12n rise=1
.meas tran charge integ i(vvdd) from=7.63333n to=15.63333n
.control
set num_threads=1
.endc
.end
