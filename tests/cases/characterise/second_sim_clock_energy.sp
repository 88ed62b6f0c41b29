* second simulation of tdcsmp_x1's CLK falling energy, with D at Q's level and at the other, measured by ngspice itself
* the models and the netlist are filled in by tests/characterise.test
HEADER
.include "NETLIST"
xdut d clk q vdd vss tdcsmp_x1
vvdd vdd 0 {vdd}
vvss vss 0 0
* 40 ps from 20 % to 80 % is a 66.7 ps ramp. CLK loads Q low at 0.1 ns, D
* goes to `moved` at 0.7 ns while CLK is high, and CLK falls at 1.3 ns.
.param moved=0
vclk clk 0 pwl(0 0 0.1n 0 0.1667n {vdd} 1.3n {vdd} 1.3667n 0)
vd d 0 pwl(0 0 0.7n 0 0.7667n {moved*vdd})
cload q 0 3f
.option klu method=gear reltol=1e-5 abstol=1e-12 vntol=1e-7 chgtol=1e-16
.control
set num_threads=1
foreach level 0 1
  alterparam moved=$level
  reset
  tran 1p 2.8n 0 1p
  meas tran charge_$level integ i(vvdd) from=1.2n to=2.7n
  meas tran before_$level find i(vvdd) at=1.2n
  meas tran after_$level find i(vvdd) at=2.7n
  meas tran q_$level find v(q) at=2.7n
end
.endc
.end
