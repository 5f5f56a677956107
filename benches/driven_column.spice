* column under its row driver

* Row driver, levels, the column and its ADC bus loads. The column line and its source are the
* bench's; sel, rst and tx are brought out for a pixel. calrows calibration rows start at row
* calfirst, with vcal stepped by calstep in every second one. The rows start at rowstart; with
* standby set, pd is high until then. trim is the bias trim code, 0 to 3. With bus set to 0,
* out and out_ref keep only a stub of wire to the bench's own bus switches.
.subckt driven_column col force_g8 force_g1 sel rst tx vref out_cds g8 out out_ref gain8
+ vdd vpix vss
+ params: calfirst=0 calrows=0 calstep=0.06 rowstart=0 standby=0 trim=2 bus=1

* row driver and levels
Xdrive sel rst tx phi_s phi_s_b phi_r phi_az phi_g clk phi_sh phi_shd phi_cal phi_cal_b phi_bs vss
+ row_driver rowvpix={vpix} rowvdd={vdd} calfirst={calfirst} calrows={calrows} rowstart={rowstart}
Xlevels vref vthr vhr vsh vped vcal vdd vss levels lcalfirst={calfirst} lcalrows={calrows}
+ lcalstep={calstep} lrowstart={rowstart}

* standby and trim pins at vdd level through 1 kOhm
Vpd pd_d vss pulse({standby > 0 ? vdd : 0} 0 {rowstart} 2n 2n 1 2)
Vtrim1 trim1_d vss {trim > 1.5 ? vdd : 0}
Vtrim0 trim0_d vss {trim - 2*floor(trim/2) > 0.5 ? vdd : 0}
Rpd pd_d pd 1k
Rtrim1 trim1_d trim1 1k
Rtrim0 trim0_d trim0 1k

* column under test
Xcol col vcal phi_cal phi_cal_b phi_bs phi_s phi_s_b phi_r phi_az phi_g clk force_g1 force_g8
+ phi_sh phi_shd vref vthr vhr vsh vped out_cds g8 out out_ref gain8 pd trim1 trim0 vdd vss vpix column

* ADC bus load, 1.5 pF on each output, or a 2 um stub
.param busside={bus > 0 ? 27.4 : 2}
XCbus out vss sky130_fd_pr__cap_mim_m3_1 w={busside} l={busside}
XCbusref out_ref vss sky130_fd_pr__cap_mim_m3_1 w={busside} l={busside}
.ends driven_column
