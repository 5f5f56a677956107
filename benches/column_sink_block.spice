Column sink testbench

* supplies
Vdd vdd 0 {vdd}
Vpix vpix 0 {vpix}

* bias with diode loads in place of the blocks it feeds
Xbias vbn vbc ib_ota ib_cmp ib_sh 0 vdd 0 vdd 0 bias
XMlo ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlc ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMls ib_sh ib_sh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phases through the row driver's 1 kOhm
Vcal_on cal_on 0 {vpix}
Vcal_off cal_off 0 0
Rcal_on cal_on phi_on 1k
Rcal_off cal_off phi_off 1k
Rcalb_on cal_off phib_on 1k
Rcalb_off cal_on phib_off 1k

* sink gate sampled until 0.8 us and again from 7 us, on at DC for the sweep
Vbs_src bs_src 0 pulse({vpix} 0 0.8u 2n 2n 6.198u 8u)
Rbs bs_src phi_bs 1k

* one column line source for three sinks
Vcol sweep 0 1.2

* sink in a pixel row
Xrow col_row vcal_row phi_off phib_off phi_bs 0 vbn vbc vpix 0 column_sink
Vrow sweep col_row 0
Rcal_row vcal_row 0 1k

* calibration row, vcal equal to the column
Xcal col_cal vcal_cal phi_on phib_on phi_bs 0 vbn vbc vpix 0 column_sink
Vcal_col sweep col_cal 0
Vcal_cal sweep vcal_cal 0

* calibration row, vcal 10 mV above the column
Xtg col_tg vcal_tg phi_on phib_on phi_bs 0 vbn vbc vpix 0 column_sink
Vtg_col sweep col_tg 0
Vtg_step step sweep 10m
Vtg_cal step vcal_tg 0

* calibration row edges on a fourth sink, column and vcal held through 1 kOhm
Vstep_on step_on 0 pulse(0 {vpix} 1u 2n 2n 2u 20u)
Vstep_off step_off 0 pulse({vpix} 0 1u 2n 2n 2u 20u)
Rstep_on step_on phi_step 1k
Rstep_off step_off phib_step 1k
Vhold hold 0 1.2
Rhold_col hold col_step 1k
Rhold_cal hold vcal_step 1k
Xstep col_step vcal_step phi_step phib_step phi_bs 0 vbn vbc vpix 0 column_sink

.control
echo "stepping phi_cal on a fourth sink"
tran 1n 8u 0 5n
let isink = (v(hold) - v(col_step))/1k
meas tran isink_final find isink at=6.9u
let isink_error = abs(isink - isink_final) - 0.01*isink_final
meas tran sink_back when isink_error=0 cross=last from=1u to=6.9u
let sink_recover_ns = (sink_back - 3u) * 1e9
meas tran vbc_before find v(vbc) at=0.9u
meas tran vbc_low min v(vbc) from=0.9u to=8u
let vbc_dip_mv = (vbc_before - vbc_low) * 1e3
set sink_recover = $&sink_recover_ns
set vbc_dip = $&vbc_dip_mv

echo "sweeping the column from 0 to 1.95 V"
dc vcol 0 1.95 5m
meas dc isink_075 find i(vrow) at=0.75
meas dc isink_190 find i(vrow) at=1.9
let ilimit = 0.99 * isink_190
meas dc headroom when i(vrow)=ilimit cross=last
let ron = 10m / i(vtg_cal)
meas dc ron_max max ron from=0.75 to=1.95
meas dc ileak_cal max i(vcal_col) from=0.75 to=1.95
meas dc vbn_dc find v(vbn) at=1.2
meas dc vbc_dc find v(vbc) at=1.2
meas dc drain_dc find v(xrow.drain) at=0.75
let i_sink_075_ua = isink_075 * 1e6
let i_sink_190_ua = isink_190 * 1e6
let headroom_mv = headroom * 1e3
let ron_max_kohm = ron_max * 1e-3
let i_sink_cal_na = ileak_cal * 1e9
let vbn_mv = vbn_dc * 1e3
let vbc_mv = vbc_dc * 1e3
let drain_mv = drain_dc * 1e3
echo "i_sink_075_ua = $&i_sink_075_ua"
echo "i_sink_190_ua = $&i_sink_190_ua"
echo "headroom_mv = $&headroom_mv"
echo "ron_max_kohm = $&ron_max_kohm"
echo "i_sink_cal_na = $&i_sink_cal_na"
echo "sink_recover_ns = $sink_recover"
echo "vbc_dip_mv = $vbc_dip"
echo "vbn_mv = $&vbn_mv"
echo "vbc_mv = $&vbc_mv"
echo "drain_mv = $&drain_mv"
.endc
.end
