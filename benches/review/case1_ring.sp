Review case 1: disabled ring of kit tri-state inverters
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vsup=1.2
.temp 25
.csparam vsup={vsup}

* ring and readers on their own supplies
vring vdd_ring 0 {vsup}
vinv vdd_inv 0 {vsup}
vnand vdd_nand 0 {vsup}

* disabled: TE_B high, EN low
vteb te_b 0 {vsup}
ven en 0 0

* The kit has no einvn_1, so the smallest tri-state inverter stands in for our stage.
x1 n2 n1 te_b vdd_ring 0 sg13g2_einvn_2
x2 n3 n2 te_b vdd_ring 0 sg13g2_einvn_2
x3 n4 n3 te_b vdd_ring 0 sg13g2_einvn_2
x4 n5 n4 te_b vdd_ring 0 sg13g2_einvn_2
x5 n1 n5 te_b vdd_ring 0 sg13g2_einvn_2

xinv y_inv n1 vdd_inv 0 sg13g2_inv_1
xnand y_nand n1 en vdd_nand 0 sg13g2_nand2_1

.ic v(n1)={vsup/2} v(n2)={vsup/2} v(n3)={vsup/2} v(n4)={vsup/2} v(n5)={vsup/2}

.control
set num_threads=1

* from mid-rail
tran 1u 10m
foreach when 0 1u 10u 100u 1m 10m
  meas tran volts find v(n1) at=$when
  echo "v_n1_at_$when = $&volts"
  meas tran volts find v(n2) at=$when
  echo "v_n2_at_$when = $&volts"
  meas tran volts find v(n3) at=$when
  echo "v_n3_at_$when = $&volts"
  meas tran volts find v(n4) at=$when
  echo "v_n4_at_$when = $&volts"
  meas tran volts find v(n5) at=$when
  echo "v_n5_at_$when = $&volts"
  meas tran amps find i(vring) at=$when
  let amps = -amps
  echo "idd_ring_at_$when = $&amps"
  meas tran amps find i(vinv) at=$when
  let amps = -amps
  echo "idd_inv_1_at_$when = $&amps"
  meas tran amps find i(vnand) at=$when
  let amps = -amps
  echo "idd_nand2_1_at_$when = $&amps"
end

* how long an inverter reader stays above the 1 uA limit
meas tran seconds when i(vinv)=-1u cross=1
echo "inv_1_above_1ua_for = $&seconds"

* leakage balance, no initial condition
op
foreach node n1 n2 n3 n4 n5
  let volts = v($node)
  echo "v_op_$node = $&volts"
end
let amps = -i(vring)
echo "idd_ring_op = $&amps"
let amps = -i(vinv)
echo "idd_inv_1_op = $&amps"
let amps = -i(vnand)
echo "idd_nand2_1_op = $&amps"
.endc
.end
