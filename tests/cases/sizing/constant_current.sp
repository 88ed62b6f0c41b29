* CLK capacitance by a constant current, measured by ngspice itself
* tests/sizing.test fills in the corner, the netlist, the level of D and the direction
HEADER
.param level=LEVEL sign=SIGN current=CURRENT
.include "NETLIST"
xdut NODES SUBCKT
vvdd vdd 0 {vdd}
vvss vss 0 0
vreset_b reset_b 0 {vdd}
vd d 0 {level*vdd}
cload q 0 3f
* One clock pulse loads Q with D, then CLK rests at the level it starts the
* measured edge from, and the switch lets go of it at 2 ns.
vdrive drive 0 pwl(0 0 0.2n 0 0.3n {vdd} 1.2n {vdd} 1.3n {(1-sign)/2*vdd})
vgate gate 0 pwl(0 1 2n 1 2.01n 0)
sclk drive clk gate 0 switch
.model switch sw vt=0.5 vh=0 ron=1 roff=1e13
* the current starts at 2.1 ns and pushes CLK to the other rail
iclk 0 clk pwl(0 0 2.1n 0 2.101n {sign*current})
.option klu method=gear reltol=1e-5 abstol=1e-14 vntol=1e-7 chgtol=1e-18
* CLK moves by under 1 mV a ps, so a 10 ps step gives the 2 ps step's t_end to 1e-5
.tran 1p STOP 0 10p
.meas tran t20 when v(clk)={0.2*vdd} cross=LAST
.meas tran t80 when v(clk)={0.8*vdd} cross=LAST
.meas tran t_end when v(clk)={(1+sign)/2*vdd} cross=LAST
.meas tran q_level find v(q) at=2.1n
.meas tran clk_start find v(clk) at=2.1n
* ngspice built with OpenMP runs two threads unless told otherwise
.control
set num_threads=1
.endc
.end
