* second simulation of dcotrim_b3_x1 letting go of Y, measured by ngspice itself:
* A low and trim code 0, so the enabled stage drives Y high into a source at half
* vdd; EN falls with a 15 ps slew (25 ps from rail to rail) from 0.1 ns. The
* release is the last fall of the source's signed current through 10 % of its
* enabled value. The models, the netlist and the port nodes are filled in by
* tests/characterise.test.
HEADER
.include "NETLIST"
xdut NODES dcotrim_b3_x1
vvdd vdd 0 {vdd}
vvss vss 0 0
va a 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
ven en 0 pwl(0 {vdd} 0.1n {vdd} 0.125n 0)
* Y at half vdd, where the enabled pull-up pushes its current into this source
vy y 0 {0.5*vdd}
.option klu method=gear reltol=1e-5 abstol=1e-12 vntol=1e-7 chgtol=1e-16
.control
set num_threads=1
tran 0.5p 1.3n 0 0.5p
meas tran enabled find i(vy) at=0.1n
let level = 0.1 * enabled
let middle = 0.5 * v(vdd)[0]
meas tran half when v(en)=$&middle fall=1
meas tran released when i(vy)=$&level fall=last
meas tran first when i(vy)=$&level fall=1
.endc
.end
