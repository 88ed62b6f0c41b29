* second simulation of tdcdly_x1 at one grid point, measured by ngspice itself
* the models and the netlist are filled in by tests/characterise.test
HEADER
.include "NETLIST"
xdut a y vdd vss tdcdly_x1
vvdd vdd 0 {vdd}
vvss vss 0 0
* 0.6 ns from 20 % to 80 %: a 1 ns ramp, rising at 0.2 ns and falling at 8.2 ns
va a 0 pwl(0 0 0.2n 0 1.2n {vdd} 8.2n {vdd} 9.2n 0)
cload y 0 50f
.option klu method=gear reltol=1e-5 abstol=1e-12 vntol=1e-7 chgtol=1e-16
.control
set num_threads=1
tran 1p 16.2n 0 1p
meas tran rise_charge integ i(vvdd) from=0.2n to=8.2n
meas tran fall_charge integ i(vvdd) from=8.2n to=16.2n
meas tran rise_input integ i(va) from=0.2n to=8.2n
meas tran fall_input integ i(va) from=8.2n to=16.2n
meas tran low_current find i(vvdd) at=0.19n
meas tran high_current find i(vvdd) at=8.19n
meas tran end_current find i(vvdd) at=16.19n
.endc
.end
