* CDS gain and output offset at forced gain

.include analog/column.spice
.include benches/pixel.spice
.include benches/row_driver.spice

.param vreset = 1.65

* One column with its own row phases and levels. A PWL source through 5 kOhm stands in
* for the pixel, so that the steps are exact and the first row carries no charge from the
* photodiode's start-up level. The gain is forced through the comparator's override.
.subckt forced_column vdd vpix vss force_g8 force_g1 col vref out_cds params: step1=0 step2=0
Xdrive sel rst tx phi_s phi_s_b phi_r phi_az phi_g clk phi_sh phi_shd phi_cal phi_cal_b vss
+ row_driver rowvpix={vpix} rowvdd={vdd}
Xlevels vref vthr vsh vped vcal vss levels
Vcol col_d vss pwl(0 {vreset} 2.8u {vreset} 3.4u {vreset-step1} 8.2u {vreset-step1}
+ 8.3u {vreset} 10.8u {vreset} 11.4u {vreset-step2})
Rcol col_d col 5k
Xline col vss column_line
Xcol col vcal phi_cal phi_cal_b phi_s phi_s_b phi_r phi_az phi_g clk force_g1 force_g8
+ phi_sh phi_shd vref vthr vsh vped out_cds g8 out out_ref gain8 vdd vss vpix column
XCbus out vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XCbusref out_ref vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
.ends forced_column

Vdd vdd 0 {vdd}
Vpix vpix 0 {vpix}

* column a: gain 8, steps of 20 mV and 60 mV
Vg8_a g8_a_d 0 {vdd}
Rg8_a g8_a_d g8_a 1k
Vg1_a g1_a_d 0 0
Rg1_a g1_a_d g1_a 1k
Xa vdd vpix 0 g8_a g1_a col_a vref_a out_a forced_column step1=0.02 step2=0.06

* column b: no signal, gain 8 in the first row and gain 1 in the second
Vg8_b g8_b_d 0 pwl(0 {vdd} 7.5u {vdd} 7.502u 0)
Rg8_b g8_b_d g8_b 1k
Vg1_b g1_b_d 0 pwl(0 0 7.5u 0 7.502u {vdd})
Rg1_b g1_b_d g1_b 1k
Xb vdd vpix 0 g8_b g1_b col_b vref_b out_b forced_column

.save v(col_a) v(out_a) v(out_b) v(vref_b)

.control
tran 2n 16u

* column steps, end of phi_r against the S/H sample at 5.6 us
* The S/H releases out_cds when phi_shd falls, so every figure is read just before.
meas tran col_reset1 find v(col_a) at=2.398u
meas tran col_signal1 find v(col_a) at=5.59u
meas tran col_reset2 find v(col_a) at=10.398u
meas tran col_signal2 find v(col_a) at=13.59u

* output changes from the reset phase to the sample
meas tran out_reset1 find v(out_a) at=2.39u
meas tran out_end1 find v(out_a) at=5.59u
meas tran out_reset2 find v(out_a) at=10.39u
meas tran out_end2 find v(out_a) at=13.59u

* offsets with no signal
meas tran out_zero8 find v(out_b) at=5.59u
meas tran out_zero1 find v(out_b) at=13.59u
meas tran vref_level find v(vref_b) at=5.59u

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
