Probe: tdcdly_x1 tap delay with and without a kit flip-flop D pin on each tap
* Needs the extracted cell: signoff extract signoff/tundra.toml tdcdly_x1
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../extracted/tdcdly_x1.spice
.param vsup=1.2
.temp 25
.csparam vsup={vsup}

vdd vdd 0 {vsup}
vin in 0 pulse(0 {vsup} 100p 30p 30p 1n 2n)
vclk clk 0 0
vrb rb 0 {vsup}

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

.tran 0.2p 2.2n
.control
set num_threads=1
run
let half = vsup / 2
meas tran plain_rise trig v(a2) val=half rise=1 targ v(a3) val=half rise=1
meas tran plain_fall trig v(a2) val=half fall=1 targ v(a3) val=half fall=1
meas tran dpin_rise trig v(b2) val=half rise=1 targ v(b3) val=half rise=1
meas tran dpin_fall trig v(b2) val=half fall=1 targ v(b3) val=half fall=1
let ps = 1e12
let value = plain_rise * ps
echo "plain_rise_ps = $&value"
let value = plain_fall * ps
echo "plain_fall_ps = $&value"
let value = dpin_rise * ps
echo "dpin_rise_ps = $&value"
let value = dpin_fall * ps
echo "dpin_fall_ps = $&value"
quit
.endc
.end
