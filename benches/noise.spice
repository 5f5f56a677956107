* gain-8 read noise by sampling event

.include benches/pixel.spice

* Each sampling event is a static circuit with its phases held at DC, set by alterparam
* between runs.
.param reset_on=1 az_on=1 gate_on=0 track_on=0 drive_vsh=0
.param parasitic=0 plate=0

* supplies
Vdd vdd 0 {vdd}
Vpix vpix 0 {vpix}

* levels through 1 kOhm
Vref vref_d 0 dc 0.75 ac {1-drive_vsh}
Vthr vthr_d 0 0.687
Vsh vsh_d 0 dc {vdd-1.0} ac {drive_vsh}
Vped vped_d 0 {vdd-1.0+0.028}
Vhr vhr_d 0 0.75
Vcal vcal_d 0 1.6
Rref vref_d vref 1k
Rthr vthr_d vthr 1k
Rped vped_d vped 1k
Rhr vhr_d vhr 1k
Rcal vcal_d vcal 1k

* The vsh feed also senses the charge that enters the hold node, so it is kept noiseless.
Rsh vsh_d vsh 1k noisy=0

* column-line phases
Vsel sel_d 0 {vpix}
Vrst rst_d 0 0
Vtx tx_d 0 0
Vphis phi_s_d 0 {vpix}
Vphisb phi_s_b_d 0 0
Vphicl phi_cal_d 0 0
Vphiclb phi_cal_b_d 0 {vpix}
Vphibs phi_bs_d 0 0
Rsel sel_d sel 1k
Rrst rst_d rst 1k
Rtx tx_d tx 1k
Rphis phi_s_d phi_s 1k
Rphisb phi_s_b_d phi_s_b 1k
Rphicl phi_cal_d phi_cal 1k
Rphiclb phi_cal_b_d phi_cal_b 1k
Rphibs phi_bs_d phi_bs 1k

* core phases, gain 8 forced
Vphir phi_r_d 0 {reset_on*vdd}
Vphiaz phi_az_d 0 {az_on*vdd}
Vphig phi_g_d 0 {gate_on*vdd}
Vclk clk_d 0 0
Vfg1 force_g1_d 0 0
Vfg8 force_g8_d 0 {vdd}
Vphish phi_sh_d 0 {vdd}
Vphishd phi_shd_d 0 {track_on*vdd}
Rphir phi_r_d phi_r 1k
Rphiaz phi_az_d phi_az 1k
Rphig phi_g_d phi_g 1k
Rclk clk_d clk 1k
Rfg1 force_g1_d force_g1 1k
Rfg8 force_g8_d force_g8 1k
Rphish phi_sh_d phi_sh 1k
Rphishd phi_shd_d phi_shd 1k

* pixel and column line
Xpixel col sel rst tx pd vpix 0 pixel
Xline col 0 column_line

* Hold FD near its reset level. RST is off in every event, so FD floats and its DC level
* would otherwise be set by leakage.
* Every noiseless DC path to a floating node takes 1 GOhm at the operating point and 1e15 Ohm
* in the AC and noise runs (ac=). At 1 GOhm these paths would put poles at 1 kHz and below,
* inside the integrated band, and hold nodes that float in the real column.
Vfd fd_level 0 {vpix-0.1}
Rfd xpixel.fd fd_level 1g ac=1e15 noisy=0

* column as in column.spice, with the CDS amplifier opened up
Xbias vbn vbc ib_ota ib_cmp ib_sh 0 vdd 0 vdd 0 bias
Xsink col vcal phi_cal phi_cal_b phi_bs 0 vbn vbc vpix 0 column_sink

* The sink gate is held through the row, so it takes its DC level through a noiseless path.
Rsinkgate vbn xsink.sink 1g ac=1e15 noisy=0
Xota vref sum out_cds ib_ota vdd 0 ota
Xarray col sum out_cds phi_s phi_s_b phi_r phi_az phi_g g8 vdd 0 vpix cds_array
Xcmp col vref vthr phi_az clk force_g1 force_g8 g8 ib_cmp vdd 0 comparator
Xsh out_cds vhr vsh vped phi_sh phi_shd g8 out out_ref gain8 ib_sh vdd 0 sample_hold
Cw_col col 0 20f
Cw_out out_cds 0 10f
Cw_g8 g8 0 5f

* ADC bus load
XCbus out 0 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XCbusref out_ref 0 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* Give the summing node its DC level once phi_r is open. The real node has no such path.
Rsum sum out_cds 1g ac=1e15 noisy=0

* Pilot resistors across the fully-on nfet_g5v0d10v5 switches. The kit gives these channels
* negative thermal noise, so each one's channel share is replaced by 4kT gds through the
* transfer that its pilot measures. A plain kT/C term would ignore the loop bandwidth that
* filters these switches. 1 GOhm loads nothing.
Rpilot_tg col xarray.top 1g
Rpilot_sink vbc xsink.cgate 1g
Rpilot_sel xpixel.sf col 1g
Rpilot_bias xbias.drop 0 1g

* Column switch replica. The drawn switch is extracted as numbered fingers, so its gds is read
* from a bench copy with its gate level, its source on a noiseless copy of the column and no
* drain-source voltage. The copy touches no node of the column.
Ecol_copy tg_source 0 col 0 1
Vtg_gate tg_gate 0 {vpix}
Vtg_drain tg_drain tg_source 0
Xtgreplica tg_drain tg_gate tg_source 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8
+ pd=40.58 ps=40.58

* The probes below only read node voltages and add no noise.

* charge frozen on the summing node when phi_r opens, per Cin
Bq_reset q_reset 0 v = (1+parasitic)*v(sum) - v(xarray.top)

* charge parked on 7C and its plate when phi_az falls, per 7C
Bq_park q_park 0 v = (1+plate)*v(xarray.p7) - v(sum)

* Charge on the S/H hold node, per pF. It enters only through the vsh switch, so the current
* in Rsh is integrated on a noiseless 1 pF.
Gq_hold 0 q_hold vsh_d vsh 1m
Cq_hold q_hold 0 1p
Rq_hold q_hold 0 1t noisy=0

.control
* Every figure is computed by benches/noise_post.py from the files written here. Noise is
* kept in V^2 so that the kit's negative channel noise stays visible.
set sqrnoise

* measure the summing-node parasitic with 8C in feedback
alterparam reset_on=0
reset
ac lin 1 100k 100k
let vs = v(sum)
let park_parasitic = real((v(out_cds) - vs)/vs - (1 - v(xarray.top)/vs))
print park_parasitic > noise_ac.txt
set cp_value = "$&park_parasitic"

* measure the gain-8 parasitic and the charge taken by the tracking hold node
alterparam az_on=0
alterparam gate_on=1
alterparam track_on=1
reset
ac lin 1 100k 100k
let vs = v(sum)
let transfer_parasitic = real((v(out_cds) - vs)/vs - 8*(1 - v(xarray.top)/vs))
let plate_parasitic = (transfer_parasitic - 8*$cp_value)/7
set cb_value = "$&plate_parasitic"
let track_charge_re = real(v(q_hold))
let track_charge_im = imag(v(q_hold))
let track_gate_re = real(v(xsh.gate))
let track_gate_im = imag(v(xsh.gate))
let track_plate_re = real(v(xsh.plate))
let track_plate_im = imag(v(xsh.plate))
print transfer_parasitic track_charge_re track_charge_im track_gate_re track_gate_im track_plate_re track_plate_im >> noise_ac.txt

* measure the hold node capacitance and the follower gain
alterparam track_on=0
alterparam drive_vsh=1
reset
ac lin 1 100k 100k
let hold_charge_re = real(v(q_hold))
let hold_charge_im = imag(v(q_hold))
let hold_gate_re = real(v(xsh.gate))
let hold_gate_im = imag(v(xsh.gate))
let follower_gain = real(v(out)/v(xsh.gate))
print hold_charge_re hold_charge_im hold_gate_re hold_gate_im follower_gain >> noise_ac.txt

* load the parasitics into the probes
alterparam parasitic = $cp_value
alterparam plate = $cb_value
alterparam drive_vsh=0

* Every run covers 10 Hz to 10 GHz, and noise_post.py weights the spectra with the sampling
* instants. The per-device spectra exist only in the spectrum plot and only with a summary
* count, so each run writes that plot whole as a binary raw file.
set filetype=binary

* phi_r opens, weight (1 - 7 plate)/8 (7C and its plate parasitic take the rest of the charge)
alterparam reset_on=1
alterparam az_on=1
alterparam gate_on=0
reset
op
print @m.xtgreplica.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xsink.xmgs.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xpixel.xmsel.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xbias.xmct.msky130_fd_pr__nfet_g5v0d10v5[gds] > noise_reset_op.txt
noise v(q_reset) vref dec 20 10 10g 1
print onoise_total > noise_reset_total.txt
setplot previous
write noise_reset.raw

* phi_az falls and parks 7C, weight 7C/(8 Cf) = 7/8
alterparam reset_on=0
reset
op
print @m.xtgreplica.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xsink.xmgs.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xpixel.xmsel.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xbias.xmct.msky130_fd_pr__nfet_g5v0d10v5[gds] > noise_park_op.txt
noise v(q_park) vref dec 20 10 10g 1
print onoise_total > noise_park_total.txt
setplot previous
write noise_park.raw

* phi_sh falls at the end of the transfer, weight 1/(8 C_H)
alterparam az_on=0
alterparam gate_on=1
alterparam track_on=1
reset
op
print @m.xtgreplica.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xsink.xmgs.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xpixel.xmsel.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xbias.xmct.msky130_fd_pr__nfet_g5v0d10v5[gds] > noise_transfer_op.txt
noise v(q_hold) vref dec 20 10 10g 1
print onoise_total > noise_transfer_total.txt
setplot previous
write noise_transfer.raw

* S/H followers and bus while the sample is converted, weight 1/(8 a)
* The hold switch is left on to set the gate's DC level, and its share is dropped later.
alterparam track_on=0
reset
op
print @m.xtgreplica.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xsink.xmgs.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xpixel.xmsel.msky130_fd_pr__nfet_g5v0d10v5[gds] @m.xbias.xmct.msky130_fd_pr__nfet_g5v0d10v5[gds] > noise_hold_op.txt
noise v(out_ref,out) vref dec 20 10 10g 1
print onoise_total > noise_hold_total.txt
setplot previous
write noise_hold.raw
.endc
.end
