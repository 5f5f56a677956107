* gain-8 settling of a 0.6 V output step

.include analog/column.spice
.include benches/pixel.spice
.include benches/row_driver.spice
.include benches/driven_column.spice
.include benches/forced_column.spice

* Settling to 0.6 mV needs a node tolerance well under that.
.option method=gear reltol=1e-4

* supplies
Vdd vdd 0 {vdd}
Vpix vpix 0 {vpix}

* gain 8 forced, a 75 mV column step with TX for a 0.6 V output step
Vg8 g8_d 0 {vdd}
Rg8 g8_d force_g8 1k
Vg1 g1_d 0 0
Rg1 g1_d force_g1 1k
Xcolumn vdd vpix 0 force_g8 force_g1 col vref out_cds forced_column vreset=1.6 step1=0.075

.save v(col) v(out_cds)

.control
tran 1n 8u

* The S/H takes its sample when phi_sh falls at 5.6 us and then releases out_cds, so the
* final value is the one it samples.
meas tran final find v(out_cds) at=5.59u
meas tran start find v(out_cds) at=2.39u
meas tran col_reset find v(col) at=2.398u
meas tran col_signal find v(col) at=5.59u

* last exit from the 0.6 mV band after Cin reconnects at 4.2 us
let distance = abs(v(out_cds) - final)
meas tran last_exit when distance=0.6m cross=last from=4.2u to=5.59u

let settle = (last_exit - 4.2u)*1e9
let step = final - start

* A broken gain can settle quickly on a smaller step, so the step must be 0.6 V.
if step < 0.55 or step > 0.65
  echo error: the output step is not near 0.6 V
  quit 1
end
let column_step = 1000*(col_reset - col_signal)
echo "settle_ns = $&settle"
echo "out_step_v = $&step"
echo "column_step_mv = $&column_step"
.endc
.end
