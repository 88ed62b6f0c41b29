Five-stage ring of dcotrim_b3_x1 through its eight trim codes, with one sg13g2_nand2_1 on every node

* signoff adds the models, the temperature, seed 1, vdd and the cells.
* Time step and tolerances: at most 15 ps, reltol 1e-3, trap, and at most 200 ps
* while the ring is stopped. Against a run at 1 ps with gear and reltol 1e-5 this
* moves a code's frequency by at most 0.21 % and freq_step_pct by at most 0.04
* percentage points at either corner. At 20 ps the steps moved by up to 0.07
* points at tt. tests/dco_ring.test compares code 1 of a three-stage ring cut
* from this deck with a second simulation at 5 ps, gear and reltol 1e-4.
.options reltol=1e-3 method=trap

* mid = 0: nodes start low and high in turn, EN rises at 0.2 ns and the code
* counts up from 0. mid = 1: EN stays low and nodes start at VDD/2. Its code
* is 7, where every trim stack has one device off fewer than at code 0.
.param mid=0
.param low={mid * vdd / 2} high={vdd - low} on={(1 - mid) * vdd}

* ring: stage k drives node k + 1, stage 5 closes the loop on n1
xs1 n1 en t0 t1 t2 n2 vring 0 dcotrim_b3_x1
xs2 n2 en t0 t1 t2 n3 vring 0 dcotrim_b3_x1
xs3 n3 en t0 t1 t2 n4 vring 0 dcotrim_b3_x1
xs4 n4 en t0 t1 t2 n5 vring 0 dcotrim_b3_x1
xs5 n5 en t0 t1 t2 n1 vring 0 dcotrim_b3_x1

* reader on n1, dummies with open outputs on the other nodes
xr1 read n1 en vring 0 sg13g2_nand2_1
xd2 open2 n2 en vring 0 sg13g2_nand2_1
xd3 open3 n3 en vring 0 sg13g2_nand2_1
xd4 open4 n4 en vring 0 sg13g2_nand2_1
xd5 open5 n5 en vring 0 sg13g2_nand2_1

* supply and enable
vdd vring 0 {vdd}
ven en 0 pwl(0 0 0.2n 0 0.22n {on})
.ic v(n1)={low} v(n2)={high} v(n3)={low} v(n4)={high} v(n5)={low}

* Code counter. The code steps up every 4 rising edges of n1, so that every
* code runs for 4 of its own cycles at any corner, and bit 3 ends the run.
* With i_count = 2 the first step comes one edge early, on the rise that ends
* code 0's timed cycle. d_fdiv's output follows its count by 1 ns (its default
* delay), so the code still changes after that rise. The preset holds the code
* at 7 while mid = 1.
aring [n1 held] [ring preset] sense
.model sense adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)
vheld held 0 {mid * vdd}
adivide ring tick divide
.model divide d_fdiv(div_factor=4 high_cycles=2 i_count=2)
abit0 one tick preset zero bit0 carry0 toggle
abit1 one carry0 preset zero bit1 carry1 toggle
abit2 one carry1 preset zero bit2 carry2 toggle
abit3 one carry2 zero zero bit3 carry3 toggle
.model toggle d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
aone one high
.model high d_pullup
azero zero low
.model low d_pulldown
atrim [bit0 bit1 bit2] [t0 t1 t2] trim
.model trim dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
amark [tick bit3] [step done] mark
.model mark dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)

.control
set num_threads=1
save v(vring) v(n1) v(n5) v(step) v(done) i(vdd)

* running ring, codes 0 to 7 in one transient
stop when v(done) > 0.5
tran 1p 1u 0 15p
delete all
let half = v(vring)[0] / 2
let settle = 2
let cycles = 1
let freq = vector(8)
let start = 0.2n
let code = 0
while code < 8
  if code < 7
    let count = code + 1
    meas tran change when v(step)=0.5 rise=$&count
  else
    let change = time[length(time) - 1]
  end

  * the first whole cycle after the code change settles, the next is timed
  meas tran first when v(n1)=$&half rise=$&settle from=$&start to=$&change
  let count = cycles + settle
  meas tran last when v(n1)=$&half rise=$&count from=$&start to=$&change
  let freq[code] = cycles / (last - first)

  * Stage 5 is timed because it drives the reader's node: a ring that lost
  * its dummies shows there as a ratio above 1.
  let delays = 0
  let edge = 1
  while edge <= cycles
    meas tran input_fall when v(n5)=$&half fall=$&edge from=$&first to=$&change
    meas tran output_rise when v(n1)=$&half rise=1 from=$&input_fall to=$&change
    meas tran input_rise when v(n5)=$&half rise=$&edge from=$&first to=$&change
    meas tran output_fall when v(n1)=$&half fall=1 from=$&input_rise to=$&change
    let delays = delays + (output_rise - input_fall) + (output_fall - input_rise)
    let edge = edge + 1
  end
  let tau = delays / (2 * cycles)
  let ratio = freq[code] * 2 * 5 * tau
  let ghz = freq[code] / 1e9
  let ps = tau / 1e-12
  echo "freq_code{$&code}_ghz = $&ghz"
  echo "stage_delay_code{$&code}_ps = $&ps"
  echo "model_ratio = $&ratio"
  let start = change
  let code = code + 1
end

* steps and range
let code = 0
while code < 7
  let step = 100 * (freq[code + 1] / freq[code] - 1)
  echo "freq_step_pct = $&step"
  let code = code + 1
end
let range = freq[7] / freq[0]
echo "range = $&range"

* stopped ring from mid-rail, mean of the first 10 ns
alterparam mid=1
reset
tran 1p 10n 0 200p
meas tran mid_supply avg i(vdd) from=0 to=10n
let off = -mid_supply * 1e6
echo "off_mid_ua = $&off"
set off_mid = "$&off"

* stopped ring at its leakage balance; an operating point takes no .ic
op
let off = -i(vdd) * 1e6
echo "off_balance_ua = $&off"
if $off_mid > off
  let off = $off_mid
end
echo "off_current_ua = $&off"
.endc
