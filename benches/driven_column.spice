* column under its row driver

* Row driver, levels, the column and its ADC bus loads. The column line and its source are the
* bench's; sel, rst and tx are brought out for a pixel. calrows calibration rows start at row
* calfirst, with vcal stepped by calstep in every second one.
.subckt driven_column col force_g8 force_g1 sel rst tx vref out_cds g8 out out_ref gain8
+ vdd vpix vss
+ params: calfirst=0 calrows=0 calstep=0.06

* row driver and levels
Xdrive sel rst tx phi_s phi_s_b phi_r phi_az phi_g clk phi_sh phi_shd phi_cal phi_cal_b phi_bs vss
+ row_driver rowvpix={vpix} rowvdd={vdd} calfirst={calfirst} calrows={calrows}
Xlevels vref vthr vhr vsh vped vcal vss levels lvdd={vdd} lcalfirst={calfirst} lcalrows={calrows}
+ lcalstep={calstep}

* column under test
Xcol col vcal phi_cal phi_cal_b phi_bs phi_s phi_s_b phi_r phi_az phi_g clk force_g1 force_g8
+ phi_sh phi_shd vref vthr vhr vsh vped out_cds g8 out out_ref gain8 vdd vss vpix column

* ADC bus load, 1.5 pF on each output
XCbus out vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XCbusref out_ref vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
.ends driven_column
