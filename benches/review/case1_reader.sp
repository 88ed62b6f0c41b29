Review case 1: kit readers with a mid-rail input
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vsup=1.2
.temp 25
.csparam vsup={vsup}

* one supply per reader
vinv vdd_inv 0 {vsup}
vbuf vdd_buf 0 {vsup}
vnand vdd_nand 0 {vsup}

* ring node and enable
vin in 0 {vsup/2}
ven en 0 0

xinv y_inv in vdd_inv 0 sg13g2_inv_1
xbuf y_buf in vdd_buf 0 sg13g2_buf_1
xnand y_nand in en vdd_nand 0 sg13g2_nand2_1
cinv y_inv 0 5f
cbuf y_buf 0 5f
cnand y_nand 0 5f

.control
set num_threads=1

* input at mid-rail
op
let amps = -i(vinv)
echo "inv_1_idd_mid = $&amps"
let volts = v(y_inv)
echo "inv_1_y_mid = $&volts"
let amps = -i(vbuf)
echo "buf_1_idd_mid = $&amps"
let volts = v(y_buf)
echo "buf_1_y_mid = $&volts"
let amps = -i(vnand)
echo "nand2_1_idd_mid = $&amps"
let volts = v(y_nand)
echo "nand2_1_y_mid = $&volts"

* input swept over the rail
dc vin 0 $&vsup 1m
foreach reader inv buf nand
  let amps = -i(v$reader)
  let peak = vecmax(amps)
  let k = 0
  while amps[k] < peak
    let k = k + 1
  end
  let volts = v(in)[k]
  echo "peak_idd_$reader = $&peak"
  echo "peak_vin_$reader = $&volts"
end
let volts = vecmin(v(y_nand))
echo "nand2_1_y_min = $&volts"

* readers at the levels a stopped ring settles to
meas dc amps find i(vinv) at=800m
let amps = -amps
echo "inv_1_idd_800mv = $&amps"
meas dc amps find i(vinv) at=900m
let amps = -amps
echo "inv_1_idd_900mv = $&amps"
meas dc amps find i(vinv) at=1000m
let amps = -amps
echo "inv_1_idd_1000mv = $&amps"
meas dc amps find i(vbuf) at=800m
let amps = -amps
echo "buf_1_idd_800mv = $&amps"
meas dc amps find i(vbuf) at=900m
let amps = -amps
echo "buf_1_idd_900mv = $&amps"
meas dc amps find i(vbuf) at=1000m
let amps = -amps
echo "buf_1_idd_1000mv = $&amps"
.endc
.end
