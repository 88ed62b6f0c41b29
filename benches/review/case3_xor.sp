Review case 3: REF and FB paths of sg13g2_xor2_1 with the other input low and high
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vsup=1.2
.temp 25
.param ramp=20p
.csparam vhalf={vsup/2}
.options reltol=1e-5

vdd vdd 0 {vsup}

* A is REF, B is FB. One input moves every nanosecond, in the order
*   1n A+ (B low)   2n B+ (A high)  3n A- (B high)  4n B- (A low)
*   5n B+ (A low)   6n A+ (B high)  7n B- (A high)  8n A- (B low)
* so that each input switches Y both ways with the other input at both levels.
va a 0 pwl(0 0 1n 0 {1n+ramp} {vsup} 3n {vsup} {3n+ramp} 0 6n 0 {6n+ramp} {vsup} 8n {vsup} {8n+ramp} 0)
vb b 0 pwl(0 0 2n 0 {2n+ramp} {vsup} 4n {vsup} {4n+ramp} 0 5n 0 {5n+ramp} {vsup} 7n {vsup} {7n+ramp} 0)

x1 y a b vdd 0 sg13g2_xor2_1
cl y 0 5f

.control
set num_threads=1
tran 0.1p 9n

* delays, input 50 % to Y 50 %
meas tran a_rise_blow  trig v(a) val=$&vhalf td=0.9n rise=1 targ v(y) val=$&vhalf td=0.9n rise=1
meas tran b_fall_ahigh trig v(b) val=$&vhalf td=1.9n rise=1 targ v(y) val=$&vhalf td=1.9n fall=1
meas tran a_rise_bhigh trig v(a) val=$&vhalf td=2.9n fall=1 targ v(y) val=$&vhalf td=2.9n rise=1
meas tran b_fall_alow  trig v(b) val=$&vhalf td=3.9n fall=1 targ v(y) val=$&vhalf td=3.9n fall=1
meas tran b_rise_alow  trig v(b) val=$&vhalf td=4.9n rise=1 targ v(y) val=$&vhalf td=4.9n rise=1
meas tran a_fall_bhigh trig v(a) val=$&vhalf td=5.9n rise=1 targ v(y) val=$&vhalf td=5.9n fall=1
meas tran b_rise_ahigh trig v(b) val=$&vhalf td=6.9n fall=1 targ v(y) val=$&vhalf td=6.9n rise=1
meas tran a_fall_blow  trig v(a) val=$&vhalf td=7.9n fall=1 targ v(y) val=$&vhalf td=7.9n fall=1

echo "delay_a_y_rise_b_low = $&a_rise_blow"
echo "delay_a_y_fall_b_low = $&a_fall_blow"
echo "delay_a_y_rise_b_high = $&a_rise_bhigh"
echo "delay_a_y_fall_b_high = $&a_fall_bhigh"
echo "delay_b_y_rise_a_low = $&b_rise_alow"
echo "delay_b_y_fall_a_low = $&b_fall_alow"
echo "delay_b_y_rise_a_high = $&b_rise_ahigh"
echo "delay_b_y_fall_a_high = $&b_fall_ahigh"

* REF minus FB for each case
let rise_low = a_rise_blow - b_rise_alow
let fall_low = a_fall_blow - b_fall_alow
let rise_high = a_rise_bhigh - b_rise_ahigh
let fall_high = a_fall_bhigh - b_fall_ahigh
echo "mismatch_rise_other_low = $&rise_low"
echo "mismatch_fall_other_low = $&fall_low"
echo "mismatch_rise_other_high = $&rise_high"
echo "mismatch_fall_other_high = $&fall_high"

* signed difference of greatest magnitude, other input low only
let two_case = rise_low
if abs(fall_low) > abs(two_case)
  let two_case = fall_low
end
echo "mismatch_two_case = $&two_case"

* the same over all four cases
let four_case = two_case
if abs(rise_high) > abs(four_case)
  let four_case = rise_high
end
if abs(fall_high) > abs(four_case)
  let four_case = fall_high
end
echo "mismatch_four_case = $&four_case"
.endc
.end
