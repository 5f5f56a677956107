* gain-8 settling of a 0.6 V output step, bench pixel on the column

.include analog/column.spice
.include benches/pixel.spice
.include benches/row_driver.spice
.include benches/driven_column.spice
.include benches/pixel_column.spice

* Settling to 0.6 mV needs a node tolerance well under that.
.option method=gear reltol=1e-4

.param charge_scale = 1

* supplies
Vdd vdd 0 {vdd}
Vpix vpix 0 {vpix}

* gain 8 forced
Vg8 g8_d 0 {vdd}
Rg8 g8_d force_g8 1k
Vg1 g1_d 0 0
Rg1 g1_d force_g1 1k

* photocharge in the second row, pulled from pd while TX is high
* 105 nA for 0.18 us gives near 75 mV; the first run below scales it to 75 mV.
Iph pd 0 pwl(0 0 10.9u 0 10.91u {105n*charge_scale} 11.09u {105n*charge_scale} 11.1u 0)

* pixel, column line and the column under its row driver
Xbench pd force_g1 force_g8 col out_cds g8 out out_ref gain8 vdd vpix 0 pixel_column

.save v(col) v(out_cds)

.control
* scale the photocharge for a 75 mV column step
* The bench pixel's conversion gain moves with the capacitor corner and vpix, so a first run
* finds the charge that gives a 0.6 V output step at gain 8.
tran 2n 13.6u
meas tran probe_reset find v(col) at=10.39u
meas tran probe_signal find v(col) at=13.59u
let probe_step = probe_reset - probe_signal
if probe_step < 0.03 or probe_step > 0.15
  echo error: the probe row moved the column by an implausible step
  quit 1
end
let scale = 0.075 / probe_step
alterparam charge_scale = $&scale
reset

tran 1n 13.6u

* The S/H takes its sample when phi_sh falls at 5.6 us of the row and then releases out_cds,
* so the final value is the one it samples.
meas tran final find v(out_cds) at=13.59u
meas tran start find v(out_cds) at=10.39u
meas tran col_reset find v(col) at=10.39u
meas tran col_signal find v(col) at=13.59u

* last exit from the 0.6 mV band after Cin reconnects at 4.2 us
let distance = abs(v(out_cds) - final)
meas tran last_exit when distance=0.6m cross=last from=12.2u to=13.59u
meas tran kick max v(col) from=12.2u to=12.5u

let settle = (last_exit - 12.2u)*1e9
let step = final - start

* A broken gain can settle quickly on a smaller step, so the step must be 0.6 V.
if step < 0.55 or step > 0.65
  echo error: the output step is not near 0.6 V
  quit 1
end
let column_step = 1000*(col_reset - col_signal)
let column_kick = 1000*(kick - col_signal)
echo "settle_ns = $&settle"
echo "out_step_v = $&step"
echo "column_step_mv = $&column_step"
echo "column_kick_mv = $&column_kick"
.endc
.end
