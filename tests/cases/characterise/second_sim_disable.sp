* second simulation of the tri-state inverter's release of Y at 40 ps, measured by ngspice itself
* the models and the netlist are filled in by tests/characterise.test
HEADER
.include "NETLIST"
xdut a en y vdd vss tsinv_x1
vvdd vdd 0 {vdd}
vvss vss 0 0
va a 0 0
ven en 0 pwl(0 {vdd} 0.1n {vdd} 0.1666667n 0)
* Y at half vdd, where the enabled pull-up pushes its current into this source
vy y 0 {0.5*vdd}
.option klu method=gear reltol=1e-5 abstol=1e-12 vntol=1e-7 chgtol=1e-16
.control
set num_threads=1
tran 1p 1.3n 0 1p
meas tran enabled find i(vy) at=0.1n
let level = 0.1 * enabled
meas tran half when v(en)=0.6 fall=1
meas tran released when i(vy)=$&level fall=last
.endc
.end
