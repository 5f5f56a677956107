* CDS gain and output offset at forced gain

.include benches/pixel.spice
.include benches/row_driver.spice

* Stand-in for the bias block: 5 uA at tt, scaled by the corner as the beta multiplier
* would scale it (1.4 times less at ss). The sink stand-in follows the same factor.
.param ibias = {vpix < 3.2 ? 5u/1.4 : (vpix > 3.4 ? 5u*1.4 : 5u)}
.param vreset = 1.65

* One column: row phases, column line, sink and bias stand-ins, CDS amplifier. A PWL
* source through 5 kOhm stands in for the pixel, so that the steps are exact and the
* first row carries no charge from the photodiode's start-up level.
.subckt column_copy vdd vpix vss g8 col vref out params: step1=0 step2=0
Xdrive sel rst tx phi_s phi_s_b phi_r phi_az phi_g clk phi_sh phi_shd phi_cal phi_cal_b vss
+ row_driver rowvpix={vpix} rowvdd={vdd}
Vref vref_d vss 0.75
Rref vref_d vref 1k
Iib vdd ib {ibias}
Vcol col_d vss pwl(0 {vreset} 2.8u {vreset} 3.4u {vreset-step1} 8.2u {vreset-step1}
+ 8.3u {vreset} 10.8u {vreset} 11.4u {vreset-step2})
Rcol col_d col 5k
Xline col vss column_line
Isink col vss {2*ibias}
Xcds col vref phi_s phi_s_b phi_r phi_az phi_g g8 out ib vdd vss vpix cds_amp

* S/H input stand-in, 1 pF
XCsh out vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
.ends column_copy

Vdd vdd 0 {vdd}
Vpix vpix 0 {vpix}

* column a: gain 8, steps of 20 mV and 60 mV
Vg8_a g8_a_d 0 {vdd}
Rg8_a g8_a_d g8_a 1k
Xa vdd vpix 0 g8_a col_a vref_a out_a column_copy step1=0.02 step2=0.06

* column b: no signal, gain 8 in the first row and gain 1 in the second
Vg8_b g8_b_d 0 pwl(0 {vdd} 7.5u {vdd} 7.502u 0)
Rg8_b g8_b_d g8_b 1k
Xb vdd vpix 0 g8_b col_b vref_b out_b column_copy

.save v(col_a) v(out_a) v(out_b) v(vref_b)

.control
tran 2n 16u

* column steps, end of phi_r against end of transfer
meas tran col_reset1 find v(col_a) at=2.398u
meas tran col_signal1 find v(col_a) at=6.89u
meas tran col_reset2 find v(col_a) at=10.398u
meas tran col_signal2 find v(col_a) at=14.89u

* output changes from the reset phase to the end of transfer
meas tran out_reset1 find v(out_a) at=2.39u
meas tran out_end1 find v(out_a) at=6.89u
meas tran out_reset2 find v(out_a) at=10.39u
meas tran out_end2 find v(out_a) at=14.89u

* offsets with no signal
meas tran out_zero8 find v(out_b) at=6.89u
meas tran out_zero1 find v(out_b) at=14.89u
meas tran vref_level find v(vref_b) at=6.89u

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
