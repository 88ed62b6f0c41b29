Second simulation of one TDC line tap: tdcdly_x1 and its tdcsmp_x1 between a driver and a load
* HEADER and the two netlists are filled in by tests/tdc_line.test
HEADER
.include "DELAY_NETLIST"
.include "SAMPLER_NETLIST"

* The tap from c to d is timed. A source with 100 ps ramps feeds a first
* stage, so the tap's input comes from a driver whose own input is a tap's
* edge. CLK is tied low, so the slaves hold whatever the operating point gave.
va a 0 pwl(0 0 0.1n 0 0.2n {vdd} 0.5n {vdd} 0.6n 0)
vsupply supply 0 {vdd}
vclk clk 0 0
xa a b supply 0 tdcdly_x1
xb b c supply 0 tdcdly_x1
xc c d supply 0 tdcdly_x1
xe d e supply 0 tdcdly_x1
xf e f supply 0 tdcdly_x1
xsb b clk qb supply 0 tdcsmp_x1
xsc c clk qc supply 0 tdcsmp_x1
xsd d clk qd supply 0 tdcsmp_x1
xse e clk qe supply 0 tdcsmp_x1
xsf f clk qf supply 0 tdcsmp_x1

.option klu method=gear reltol=1e-5 abstol=1e-12 vntol=1e-7 chgtol=1e-16
.tran 0.1p 0.95n 0 STEP
.meas tran rise_delay_s trig v(c) val={0.5*vdd} rise=1 targ v(d) val={0.5*vdd} rise=1
.meas tran fall_delay_s trig v(c) val={0.5*vdd} fall=1 targ v(d) val={0.5*vdd} fall=1
.end
