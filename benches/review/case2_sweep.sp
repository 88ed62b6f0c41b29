Review case 2: 25 transients of sg13g2_inv_1 in one session, stepped with alterparam
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vsup=1.2
.temp 25
.param slew=20p cload=5f
.csparam vhalf={vsup/2}

vdd vdd 0 {vsup}
va a 0 pulse(0 {vsup} 200p {slew/0.6} {slew/0.6} 800p 2n)
x1 y a vdd 0 sg13g2_inv_1
cl y 0 {cload}

.control
set num_threads=1
let points = 0

* 5 slews by 5 loads, as in one arc's index grid
foreach slew 10p 20p 40p 80p 160p
  foreach cload 1f 2f 5f 10f 20f
    alterparam slew = $slew
    alterparam cload = $cload
    reset
    tran 1p 2n
    meas tran seconds trig v(a) val=$&vhalf rise=1 targ v(y) val=$&vhalf fall=1
    set last = "$&seconds"
    let points = points + 1
    destroy all
  end
end
echo "transients = $&points"
echo "inv_1_tphl_last = $last"
.endc
.end
