Probe: tdcdly_x1 tap delay with and without a flip-flop D pin on each tap
* Needs the extracted cells: signoff extract signoff/tundra.toml tdcdly_x1 tdcsmp_x1
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../extracted/tdcdly_x1.spice
.include ../../extracted/tdcsmp_x1.spice
.param vsup=1.2
.temp 25
.csparam vsup={vsup}

vdd vdd 0 {vsup}
vin in 0 pulse(0 {vsup} 100p 30p 30p 1n 2n)
vclk clk 0 0
vrb rb 0 {vsup}
vhigh high 0 {vsup}

* line a: each tap loaded by the next tdcdly_x1 only
xa1 in a1 vdd 0 tdcdly_x1
xa2 a1 a2 vdd 0 tdcdly_x1
xa3 a2 a3 vdd 0 tdcdly_x1
xa4 a3 a4 vdd 0 tdcdly_x1

* line b: each tap also loaded by the D pin of sg13g2_dfrbp_1, clock low
xb1 in b1 vdd 0 tdcdly_x1
xb2 b1 b2 vdd 0 tdcdly_x1
xb3 b2 b3 vdd 0 tdcdly_x1
xb4 b3 b4 vdd 0 tdcdly_x1
xs2 b2 clk vdd 0 q2 qn2 rb sg13g2_dfrbp_1
xs3 b3 clk vdd 0 q3 qn3 rb sg13g2_dfrbp_1
xs4 b4 clk vdd 0 q4 qn4 rb sg13g2_dfrbp_1

* lines c and d: each tap loaded by the D pin of tdcsmp_x1, clock low and high
xc1 in c1 vdd 0 tdcdly_x1
xc2 c1 c2 vdd 0 tdcdly_x1
xc3 c2 c3 vdd 0 tdcdly_x1
xc4 c3 c4 vdd 0 tdcdly_x1
xt2 c2 clk qc2 vdd 0 tdcsmp_x1
xt3 c3 clk qc3 vdd 0 tdcsmp_x1
xt4 c4 clk qc4 vdd 0 tdcsmp_x1
xd1 in d1 vdd 0 tdcdly_x1
xd2 d1 d2 vdd 0 tdcdly_x1
xd3 d2 d3 vdd 0 tdcdly_x1
xd4 d3 d4 vdd 0 tdcdly_x1
xu2 d2 high qd2 vdd 0 tdcsmp_x1
xu3 d3 high qd3 vdd 0 tdcsmp_x1
xu4 d4 high qd4 vdd 0 tdcsmp_x1

.tran 0.2p 2.2n
.control
set num_threads=1
run
let half = vsup / 2
meas tran plain_rise trig v(a2) val=half rise=1 targ v(a3) val=half rise=1
meas tran plain_fall trig v(a2) val=half fall=1 targ v(a3) val=half fall=1
meas tran dpin_rise trig v(b2) val=half rise=1 targ v(b3) val=half rise=1
meas tran dpin_fall trig v(b2) val=half fall=1 targ v(b3) val=half fall=1
meas tran smp_low_rise trig v(c2) val=half rise=1 targ v(c3) val=half rise=1
meas tran smp_low_fall trig v(c2) val=half fall=1 targ v(c3) val=half fall=1
meas tran smp_high_rise trig v(d2) val=half rise=1 targ v(d3) val=half rise=1
meas tran smp_high_fall trig v(d2) val=half fall=1 targ v(d3) val=half fall=1
let ps = 1e12
let value = plain_rise * ps
echo "plain_rise_ps = $&value"
let value = plain_fall * ps
echo "plain_fall_ps = $&value"
let value = dpin_rise * ps
echo "dpin_rise_ps = $&value"
let value = dpin_fall * ps
echo "dpin_fall_ps = $&value"
let value = smp_low_rise * ps
echo "smp_low_rise_ps = $&value"
let value = smp_low_fall * ps
echo "smp_low_fall_ps = $&value"
let value = smp_high_rise * ps
echo "smp_high_rise_ps = $&value"
let value = smp_high_fall * ps
echo "smp_high_fall_ps = $&value"
quit
.endc
.end
