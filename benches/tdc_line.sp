TDC line of 18 tdcdly_x1 with a tdcsmp_x1 on every tap, 16 judged taps between a driver and a dummy

* signoff adds the models, the temperature, seed 1, vdd and the cells.
* Time step and tolerances: at most 6 ps, reltol 1e-4, trap, KLU. Against a run
* at 1 ps with gear and reltol 1e-5 this moves spread_pct by at most 0.08
* percentage points and no tap by more than 0.13 ps at either corner. At 7 ps
* a tap moves by 0.27 ps at tt, more than the 0.2 ps within which
* tests/tdc_line.test holds one tap against a second simulation at 1 ps.
.options klu reltol=1e-4 method=trap

* Stage k drives node nk. Stage 1 is the driver and stage 18 the dummy, so
* judged tap k is stage k + 1, from node nk to node nk+1, and every judged
* tap is driven by a tdcdly_x1 and loaded by a tdcdly_x1 and a sampler.
x1 n0 n1 vline 0 tdcdly_x1
x2 n1 n2 vline 0 tdcdly_x1
x3 n2 n3 vline 0 tdcdly_x1
x4 n3 n4 vline 0 tdcdly_x1
x5 n4 n5 vline 0 tdcdly_x1
x6 n5 n6 vline 0 tdcdly_x1
x7 n6 n7 vline 0 tdcdly_x1
x8 n7 n8 vline 0 tdcdly_x1
x9 n8 n9 vline 0 tdcdly_x1
x10 n9 n10 vline 0 tdcdly_x1
x11 n10 n11 vline 0 tdcdly_x1
x12 n11 n12 vline 0 tdcdly_x1
x13 n12 n13 vline 0 tdcdly_x1
x14 n13 n14 vline 0 tdcdly_x1
x15 n14 n15 vline 0 tdcdly_x1
x16 n15 n16 vline 0 tdcdly_x1
x17 n16 n17 vline 0 tdcdly_x1
x18 n17 n18 vline 0 tdcdly_x1

* one sampler on every stage output
xs1 n1 clk q1 vline 0 tdcsmp_x1
xs2 n2 clk q2 vline 0 tdcsmp_x1
xs3 n3 clk q3 vline 0 tdcsmp_x1
xs4 n4 clk q4 vline 0 tdcsmp_x1
xs5 n5 clk q5 vline 0 tdcsmp_x1
xs6 n6 clk q6 vline 0 tdcsmp_x1
xs7 n7 clk q7 vline 0 tdcsmp_x1
xs8 n8 clk q8 vline 0 tdcsmp_x1
xs9 n9 clk q9 vline 0 tdcsmp_x1
xs10 n10 clk q10 vline 0 tdcsmp_x1
xs11 n11 clk q11 vline 0 tdcsmp_x1
xs12 n12 clk q12 vline 0 tdcsmp_x1
xs13 n13 clk q13 vline 0 tdcsmp_x1
xs14 n14 clk q14 vline 0 tdcsmp_x1
xs15 n15 clk q15 vline 0 tdcsmp_x1
xs16 n16 clk q16 vline 0 tdcsmp_x1
xs17 n17 clk q17 vline 0 tdcsmp_x1
xs18 n18 clk q18 vline 0 tdcsmp_x1
vdd vline 0 {vdd}

* One CLK pulse at 0.1 ns loads every slave with a low Q. CLK then stays low,
* so the masters are transparent and follow their taps, as in the TDC while
* an edge runs down the line before the sampling edge.
vclk clk 0 pwl(0 0 0.1n 0 0.14n {vdd} 0.3n {vdd} 0.34n 0)

* A 0.8 ns pulse with 50 ps ramps (0 to 100 %) into the driver. Both edges
* are on the line at once, more than seven taps apart at either corner, and
* the falling one leaves the last judged tap by about 3.1 ns at ss.
vedge n0 0 pwl(0 0 0.5n 0 0.55n {vdd} 1.3n {vdd} 1.35n 0)

.control
set num_threads=1
save v(vline) v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(n10) v(n11) v(n12) v(n13) v(n14) v(n15) v(n16) v(n17) v(n18)
tran 0.1p 3.6n 0 6p
let half = v(vline)[0] / 2
let low = v(vline)[0] * 0.2
let high = v(vline)[0] * 0.8

* judged taps, input to output at half VDD
let taps = 16
let rise = vector(taps)
let fall = vector(taps)
let tap = 1
while tap <= taps
  let output = tap + 1
  meas tran input_rise when v(n{$&tap})=$&half rise=1
  meas tran output_rise when v(n{$&output})=$&half rise=1
  meas tran input_fall when v(n{$&tap})=$&half fall=1
  meas tran output_fall when v(n{$&output})=$&half fall=1
  let rise[tap - 1] = output_rise - input_rise
  let fall[tap - 1] = output_fall - input_fall
  let tap = tap + 1
end

* slew at the output of judged tap 8, 20 % to 80 %
meas tran slew_start_rise when v(n9)=$&low rise=1
meas tran slew_end_rise when v(n9)=$&high rise=1
meas tran slew_start_fall when v(n9)=$&high fall=1
meas tran slew_end_fall when v(n9)=$&low fall=1

* The TDC reads one edge polarity at a time, and the locked row does not say
* which, so spread_pct is the worse of the two edges, each over its own 16
* taps. The pooled figure also holds the rise-fall offset and gates nothing.
let spread_rise = 100 * (vecmax(rise) - vecmin(rise)) / mean(rise)
let spread_fall = 100 * (vecmax(fall) - vecmin(fall)) / mean(fall)
let spread = spread_rise
if spread_fall > spread_rise
  let spread = spread_fall
end
let both = vector(2 * taps)
let index = 0
while index < taps
  let both[index] = rise[index]
  let both[taps + index] = fall[index]
  let index = index + 1
end
let spread_pooled = 100 * (vecmax(both) - vecmin(both)) / mean(both)
echo "spread_rise_pct = $&spread_rise"
echo "spread_fall_pct = $&spread_fall"
echo "spread_pct = $&spread"
echo "spread_pooled_pct = $&spread_pooled"

* mean tap delay, the TDC's resolution, and each tap
let ps = mean(rise) * 1e12
echo "resolution_rise_ps = $&ps"
let ps = mean(fall) * 1e12
echo "resolution_fall_ps = $&ps"
let ps = (slew_end_rise - slew_start_rise) * 1e12
echo "tap_slew_rise_ps = $&ps"
let ps = (slew_end_fall - slew_start_fall) * 1e12
echo "tap_slew_fall_ps = $&ps"
let tap = 1
while tap <= taps
  let ps = rise[tap - 1] * 1e12
  echo "tap{$&tap}_rise_ps = $&ps"
  let ps = fall[tap - 1] * 1e12
  echo "tap{$&tap}_fall_ps = $&ps"
  let tap = tap + 1
end
.endc
