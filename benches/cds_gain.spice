* CDS gain at forced gain

.include analog/column.spice
.include benches/pixel.spice
.include benches/row_driver.spice
.include benches/driven_column.spice
.include benches/forced_column.spice

Vdd vdd 0 {vdd}
Vpix vpix 0 {vpix}

* gain 8, steps of 20 mV and 60 mV in the second and third rows
Vg8_a g8_a_d 0 {vdd}
Rg8_a g8_a_d g8_a 1k
Vg1_a g1_a_d 0 0
Rg1_a g1_a_d g1_a 1k
Xa vdd vpix 0 g8_a g1_a col_a vref_a out_a forced_column step1=0.02 step2=0.06

.save v(col_a) v(out_a)

.control
tran 2n 21.6u 0 10n

* column steps, end of phi_r against the S/H sample at 5.6 us of each row
* The S/H releases out_cds when phi_shd falls, so every figure is read just before.
meas tran col_reset1 find v(col_a) at=10.398u
meas tran col_signal1 find v(col_a) at=13.59u
meas tran col_reset2 find v(col_a) at=18.398u
meas tran col_signal2 find v(col_a) at=21.59u

* output changes from the reset phase to the sample
meas tran out_reset1 find v(out_a) at=10.39u
meas tran out_end1 find v(out_a) at=13.59u
meas tran out_reset2 find v(out_a) at=18.39u
meas tran out_end2 find v(out_a) at=21.59u

let step1 = col_reset1 - col_signal1
let step2 = col_reset2 - col_signal2
let change1 = out_end1 - out_reset1
let change2 = out_end2 - out_reset2
let gain = (change2 - change1)/(step2 - step1)
echo "gain8 = $&gain"
.endc
.end
