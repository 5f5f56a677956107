* gain-8 settling of a 0.6 V output step

.include analog/column.spice
.include benches/pixel.spice
.include benches/row_driver.spice

* Settling to 0.6 mV needs a node tolerance well under that.
.option method=gear reltol=1e-4

* supplies and levels
Vdd vdd 0 {vdd}
Vpix vpix 0 {vpix}
Xlevels vref vthr vsh vped vcal 0 levels

* row phases, gain 8 forced through the comparator's override
Xdrive sel rst tx phi_s phi_s_b phi_r phi_az phi_g clk phi_sh phi_shd phi_cal phi_cal_b 0
+ row_driver rowvpix={vpix} rowvdd={vdd}
Vg8 g8_d 0 {vdd}
Rg8 g8_d force_g8 1k
Vg1 g1_d 0 0
Rg1 g1_d force_g1 1k

* Column source and column line. A PWL source through 5 kOhm stands in for the pixel,
* whose floating diffusion droops and would keep the output moving. The step of 75 mV
* comes with TX.
.param vreset = 1.6
Vcol col_d 0 pwl(0 {vreset} 2.8u {vreset} 3.4u {vreset-0.075})
Rcol col_d col 5k
Xline col 0 column_line

* whole column with the ADC bus load
Xcol col vcal phi_cal phi_cal_b phi_s phi_s_b phi_r phi_az phi_g clk force_g1 force_g8
+ phi_sh phi_shd vref vthr vsh vped out_cds g8 out out_ref gain8 vdd 0 vpix column
XCbus out 0 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XCbusref out_ref 0 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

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
let column_step = 1000*(col_reset - col_signal)
echo "settle_ns = $&settle"
echo "out_step_v = $&step"
echo "column_step_mv = $&column_step"
.endc
.end
