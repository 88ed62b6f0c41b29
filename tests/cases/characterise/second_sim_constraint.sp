* second simulation of tdcsmp_x1's setup and hold with 15 ps slews on D and CLK, measured by ngspice itself
* the models, the netlist and the cases are filled in by tests/characterise.test
HEADER
.include "NETLIST"
xdut d clk q vdd vss tdcsmp_x1
vvdd vdd 0 {vdd}
vvss vss 0 0
* 15 ps from 20 % to 80 % is a 25 ps ramp. CLK loads Q at 0.1 ns, falls at
* 0.7 ns and crosses half vdd again at 1.5 ns, the edge that is measured.
* D crosses half vdd at `first` and `second`.
.param old=0 new=1 last=1 first=0.9n second=3n
vclk clk 0 pwl(0 0 0.1n 0 0.125n {vdd} 0.7n {vdd} 0.725n 0 1.4875n 0 1.5125n {vdd})
vd d 0 pwl(0 {old*vdd} {first-12.5p} {old*vdd} {first+12.5p} {new*vdd} {second-12.5p} {new*vdd} {second+12.5p} {last*vdd})
cload q 0 3f
.option klu method=gear reltol=1e-5 abstol=1e-12 vntol=1e-7 chgtol=1e-16
.control
set num_threads=1
CASES
.endc
.end
