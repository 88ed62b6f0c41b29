* sg13g2_einvn_2 from its kit netlist at 40 ps input slew and 3 fF, measured by ngspice itself
* tests/datasheet.test fills in the corner and the kit's netlist
HEADER
.include "KIT"
xkit z a 0 vdd 0 sg13g2_einvn_2
vvdd vdd 0 {vdd}
* 40 ps from 20 % to 80 %: a 66.67 ps ramp, rising at 1 ns and falling at 3 ns
va a 0 pwl(0 0 1n 0 1.06667n {vdd} 3n {vdd} 3.06667n 0)
cload z 0 3f
.option reltol=1e-4
.control
set num_threads=1
tran 1p 5n
meas tran fall_delay trig v(a) val=0.6 rise=1 targ v(z) val=0.6 fall=1
meas tran rise_delay trig v(a) val=0.6 fall=1 targ v(z) val=0.6 rise=1
.endc
.end
