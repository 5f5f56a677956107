* CDS amplifier zero-input cycles

.include benches/pixel.spice
.include benches/row_driver.spice
.include analog/cds_amp.spice

* supplies
Vdd vdd 0 {vdd}
Vpix vpix 0 {vpix}

* row phases and levels
Xdrive sel rst tx phi_s phi_s_b phi_r phi_az phi_g clk phi_sh phi_shd phi_cal phi_cal_b phi_bs 0
+ row_driver rowvpix={vpix} rowvdd={vdd}
Xlevels vref vthr vhr vsh vped vcal vdd 0 levels

* column held at the calibration level through 5 kOhm
Vcol col_d 0 1.6
Rcol col_d col 5k

* gain 8 in the warm-up row and the first zero row, gain 1 in the second, through 1 kOhm as the
* comparator's output drives it
Vg8 g8_d 0 pwl(0 {vdd} 16u {vdd} 16.002u 0)
Rg8 g8_d g8 1k

* Mismatch draws follow instance order, so the column's devices come first in the column run's
* order (pixel, line, bias, comparator, S/H, CDS amplifier) and this column's S/H and CDS amplifier
* draw their own mismatch. The S/H loads out_cds as in the column; the comparator is parked at 0 V.
Xpixel 0 0 0 0 0 0 0 pixel
Xline col 0 column_line
Xbias vbn vbc ib_ota ib_cmp ib_sh 0 vdd 0 vdd 0 bias
Xcmp 0 0 0 0 0 0 0 0 0 0 0 comparator
Xsh out_cds vhr vsh vped phi_sh phi_shd g8 out out_ref gain8 ib_sh vdd 0 sample_hold
Xcds col vref phi_s phi_s_b phi_r phi_az phi_g g8 out_cds ib_ota vdd 0 vpix cds_amp

* wire and ADC bus loads as in the column
Cw_col col 0 20f
Cw_out out_cds 0 10f
XMlc ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCbus out 0 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XCbusref out_ref 0 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

.save v(col) v(out_cds) v(vref)

.control
tran 5n 24.2u 0 20n

* out_cds - vref at the S/H sample, and the column step from phi_r opening to the sample
foreach row 1 2
  let treset = $row*8u + 2.398u
  let tsignal = $row*8u + 5.59u
  unlet creset csignal out reference
  meas tran creset find v(col) at=$&treset
  meas tran csignal find v(col) at=$&tsignal
  meas tran out find v(out_cds) at=$&tsignal
  meas tran reference find v(vref) at=$&tsignal
  let x = out - reference
  let step = creset - csignal
  echo "cds_zero = $row $&x $&step"
end
quit 0
.endc
.end
