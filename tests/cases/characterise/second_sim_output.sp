* second simulation of the tri-state inverter's output capacitance with EN low, measured by ngspice itself
* the models and the netlist are filled in by tests/characterise.test
HEADER
.include "NETLIST"
xdut a en y vdd vss tsinv_x1
vvdd vdd 0 {vdd}
vvss vss 0 0
va a 0 0
ven en 0 0
* 40 ps from 20 % to 80 %: Y rises at 1 ns and falls 1.32 ns later
vy y 0 pwl(0 0 1n 0 1.0666667n {vdd} 2.32n {vdd} 2.3866667n 0)
.option klu method=gear reltol=1e-5 abstol=1e-12 vntol=1e-7 chgtol=1e-16
.control
set num_threads=1
tran 1p 3.65n 0 1p
meas tran rise_charge integ i(vy) from=1n to=2.32n
meas tran fall_charge integ i(vy) from=2.32n to=3.64n
.endc
.end
