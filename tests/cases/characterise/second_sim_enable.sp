* second simulation of the tri-state inverter's enable edge at 40 ps and 3 fF, measured by ngspice itself
* the models and the netlist are filled in by tests/characterise.test
HEADER
.include "NETLIST"
xdut a en y vdd vss tsinv_x1
vvdd vdd 0 {vdd}
vvss vss 0 0
va a 0 0
* 40 ps from 20 % to 80 %: a 66.67 ps ramp rising at 0.5 ns and falling at 1.82 ns. The
* measures are at 1.2 V, the typical corner.
ven en 0 pwl(0 0 0.5n 0 0.5666667n {vdd} 1.82n {vdd} 1.8866667n 0)
* Y floats at the operating point; a switch pulls it to VSS from 20 ps and opens 40 ps before EN moves
vhold hold 0 pwl(0 0 10p 0 20p 1 0.44n 1 0.46n 0)
shold y 0 hold 0 pull
.model pull sw vt=0.5 vh=0.1 ron=100 roff=1e16
cload y 0 3f
.option klu method=gear reltol=1e-5 abstol=1e-12 vntol=1e-7 chgtol=1e-16
.control
set num_threads=1
tran 1p 3.15n 0 1p
meas tran start_level find v(y) at=0.5n
meas tran enable_delay trig v(en) val=0.6 rise=1 targ v(y) val=0.6 rise=1
meas tran enable_slew trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1
meas tran enable_charge integ i(vvdd) from=0.5n to=1.82n
meas tran enable_begin find i(vvdd) at=0.5n
meas tran disable_charge integ i(vvdd) from=1.82n to=3.14n
meas tran disable_begin find i(vvdd) at=1.82n
meas tran disable_end find i(vvdd) at=3.14n
.endc
.end
