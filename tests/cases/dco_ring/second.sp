Second simulation of the DCO ring: three stages at code 1 running, and code 7 with EN low, every cell on its own supply

* Fixed codes, plain measures and figures in plain units, gear at most 5 ps
* (100 ps while EN is low) and reltol 1e-4, against the bench's counter and
* its own step and tolerance.
.options reltol=1e-4 method=gear

* mid = 0: code 1 (T0 high) running; mid = 1: code 7, EN low, nodes at VDD/2
.param mid=0
.param low={mid * vdd / 2} high={vdd - low} on={(1 - mid) * vdd}

xs1 n1 en t0 t1 t2 n2 s1 0 dcotrim_b3_x1
xs2 n2 en t0 t1 t2 n3 s2 0 dcotrim_b3_x1
xs3 n3 en t0 t1 t2 n1 s3 0 dcotrim_b3_x1
xr1 read n1 en r1 0 sg13g2_nand2_1
xd2 open2 n2 en r2 0 sg13g2_nand2_1
xd3 open3 n3 en r3 0 sg13g2_nand2_1

vs1 s1 0 {vdd}
vs2 s2 0 {vdd}
vs3 s3 0 {vdd}
vr1 r1 0 {vdd}
vr2 r2 0 {vdd}
vr3 r3 0 {vdd}
ven en 0 pwl(0 0 0.2n 0 0.22n {on})
vt0 t0 0 {vdd}
vt1 t1 0 {mid * vdd}
vt2 t2 0 {mid * vdd}
.ic v(n1)={low} v(n2)={high} v(n3)={low}

.control
set num_threads=1
save v(s1) v(n1) v(n3)
tran 1p 4.4n 0 5p
let half = v(s1)[0] / 2

* three periods from the third rise of n1
meas tran period_start when v(n1)=$&half rise=3
meas tran period_end when v(n1)=$&half rise=6
let hz = 3 / (period_end - period_start)
echo "freq_hz = $&hz"

* n1 rises first from the start, so the third fall of n3 makes its fourth rise
meas tran rise_delay trig v(n3) val=$&half fall=3 targ v(n1) val=$&half rise=4
meas tran fall_delay trig v(n3) val=$&half rise=3 targ v(n1) val=$&half fall=3
let seconds = (rise_delay + fall_delay) / 2
echo "rise_delay_s = $&rise_delay"
echo "fall_delay_s = $&fall_delay"
echo "stage_delay_s = $&seconds"

* EN low from VDD/2: charge of all six supplies over 10 ns
alterparam mid=1
reset
save i(vs1) i(vs2) i(vs3) i(vr1) i(vr2) i(vr3)
tran 1p 10n 0 100p
let total = i(vs1) + i(vs2) + i(vs3) + i(vr1) + i(vr2) + i(vr3)
let charge = integ(total)
let amps = -charge[length(charge) - 1] / 10n
echo "off_mid_a = $&amps"

op
let amps = -(i(vs1) + i(vs2) + i(vs3) + i(vr1) + i(vr2) + i(vr3))
echo "off_balance_a = $&amps"
.endc
