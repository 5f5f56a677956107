* CDS gain and output offset at forced gain

.include analog/column.spice
.include benches/pixel.spice
.include benches/row_driver.spice
.include benches/driven_column.spice
.include benches/forced_column.spice

Vdd vdd 0 {vdd}
Vpix vpix 0 {vpix}

* column a: gain 8, steps of 20 mV and 60 mV in the second and third rows
Vg8_a g8_a_d 0 {vdd}
Rg8_a g8_a_d g8_a 1k
Vg1_a g1_a_d 0 0
Rg1_a g1_a_d g1_a 1k
Xa vdd vpix 0 g8_a g1_a col_a vref_a out_a forced_column step1=0.02 step2=0.06

* column b: no signal, gain 8 in the second row and gain 1 in the third
Vg8_b g8_b_d 0 pwl(0 {vdd} 15.5u {vdd} 15.502u 0)
Rg8_b g8_b_d g8_b 1k
Vg1_b g1_b_d 0 pwl(0 0 15.5u 0 15.502u {vdd})
Rg1_b g1_b_d g1_b 1k
Xb vdd vpix 0 g8_b g1_b col_b vref_b out_b forced_column

.save v(col_a) v(out_a) v(out_b) v(vref_b)

.control
tran 2n 24u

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

* offsets with no signal
meas tran out_zero8 find v(out_b) at=13.59u
meas tran out_zero1 find v(out_b) at=21.59u
meas tran vref_level find v(vref_b) at=13.59u

let step1 = col_reset1 - col_signal1
let step2 = col_reset2 - col_signal2
let change1 = out_end1 - out_reset1
let change2 = out_end2 - out_reset2
let gain = (change2 - change1)/(step2 - step1)
let offset8 = 1000*(out_zero8 - vref_level)
let offset1 = 1000*(out_zero1 - vref_level)
let input8 = offset8/8
let mismatch = input8 - offset1
echo "gain8 = $&gain"
echo "offset_g8_mv = $&offset8"
echo "offset_g1_mv = $&offset1"
echo "offset_g8_input_mv = $&input8"
echo "offset_mismatch_input_mv = $&mismatch"
.endc
.end
