* bench row driver and reference levels

* pixel rows, 8 us period, 2 ns edges through 1 kOhm
* Rows calfirst to calfirst + calrows - 1 are calibration rows: SEL is held low and phi_cal high
* for the whole row, and every other phase runs as in a pixel row.
.subckt row_driver sel rst tx phi_s phi_s_b phi_r phi_az phi_g clk phi_sh phi_shd
+ phi_cal phi_cal_b phi_bs vss
+ params: rowvpix=3.3 rowvdd=1.8 clkhigh=0.5u calfirst=0 calrows=0 txhigh=2.5 rowstart=0

* Every phase stays at its idle level until rowstart, where the first row begins.

* calibration window
* With no calibration rows the window keeps the first row's edges at zero amplitude, so it adds no
* time point that the pixel rows do not have.
.param calstart={rowstart + calfirst*8u}
.param calwidth={max(calrows, 1)*8u - 4n}
.param callevel={calrows > 0 ? rowvpix : 0}

* column-line phases at vpix
* SEL is the row pulse less the calibration window, whose edges meet the row pulse's own.
Vsel sel_r vss pulse(0 {rowvpix} {rowstart} 2n 2n 7.996u 8u)
Vselcal sel_d sel_r pulse(0 {-callevel} {calstart} 2n 2n {calwidth} {calwidth + 8u} 1)
* TX high at 2.5 V holds the photodiode's level during the transfer near 1.3 V, under the
* floating diffusion even in overrange, so a bright row leaves no charge behind for the next.
Vtx tx_d vss pulse(0 {txhigh} {rowstart + 2.8u} 2n 2n 0.598u 8u)
Vphis phi_s_d vss pwl(0 0 0.2u 0 0.202u {rowvpix} 2.6u {rowvpix} 2.602u 0 4.2u 0 4.202u {rowvpix}
+ 6.9u {rowvpix} 6.902u 0 8u 0) r=0 td={rowstart}
Vphisb phi_s_b_d vss pwl(0 {rowvpix} 0.2u {rowvpix} 0.202u 0 2.6u 0 2.602u {rowvpix} 4.2u {rowvpix}
+ 4.202u 0 6.9u 0 6.902u {rowvpix} 8u {rowvpix}) r=0 td={rowstart}
Vbs phi_bs_d vss pulse(0 {rowvpix} {rowstart + 7.0u} 2n 2n 0.798u 8u)
Vcal phi_cal_d vss pulse(0 {callevel} {calstart} 2n 2n {calwidth} {calwidth + 8u} 1)
Vcalb phi_cal_b_d vss pulse({rowvpix} {rowvpix - callevel} {calstart} 2n 2n {calwidth}
+ {calwidth + 8u} 1)

* reset at the row driver's pumped level
Vrst rst_d vss pulse(0 5.0 {rowstart + 0.2u} 2n 2n 0.798u 8u)

* core phases at vdd
Vphir phi_r_d vss pulse(0 {rowvdd} {rowstart + 0.2u} 2n 2n 2.198u 8u)
Vphiaz phi_az_d vss pulse(0 {rowvdd} {rowstart + 0.2u} 2n 2n 2.298u 8u)
Vclk clk_d vss pulse(0 {rowvdd} {rowstart + 3.9u} 2n 2n {clkhigh-2n} 8u)
Vphig phi_g_d vss pulse(0 {rowvdd} {rowstart + 4.0u} 2n 2n 2.898u 8u)
Vphish phi_sh_d vss pulse(0 {rowvdd} {rowstart + 4.2u} 2n 2n 1.398u 8u)
Vphishd phi_shd_d vss pulse(0 {rowvdd} {rowstart + 4.2u} 2n 2n 1.448u 8u)

* driver impedance
Rsel sel_d sel 1k
Rtx tx_d tx 1k
Rphis phi_s_d phi_s 1k
Rphisb phi_s_b_d phi_s_b 1k
Rcal phi_cal_d phi_cal 1k
Rcalb phi_cal_b_d phi_cal_b 1k
Rbs phi_bs_d phi_bs 1k
Rrst rst_d rst 1k
Rphir phi_r_d phi_r 1k
Rphiaz phi_az_d phi_az 1k
Rclk clk_d clk 1k
Rphig phi_g_d phi_g 1k
Rphish phi_sh_d phi_sh 1k
Rphishd phi_shd_d phi_shd 1k
.ends row_driver

* reference levels through 1 kOhm
* In the calibration rows vcal falls by lcalstep at 2.8 us of every second row, the second, fourth
* and so on, and returns at the end of that row.
.subckt levels vref vthr vhr vsh vped vcal vdd vss
+ params: lvref=0.75 lthreshold=0.063 lvhr=0.75 lshdrop=1.0 lpedestal=0.028 lvcal=1.6
+ lcalfirst=0 lcalrows=0 lcalstep=0.06 lrowstart=0
* vsh and vped hang a fixed drop under the vdd node and follow it, so that a railed out_cds still
* leaves the held gate above ground and the S/H load keeps its headroom at 1.71 V
Vvref vref_d vss {lvref}
Vvthr vthr_d vss {lvref-lthreshold}
Vvhr vhr_d vss {lvhr}
Vvsh vdd vsh_d {lshdrop}
Vvped vdd vped_d {lshdrop-lpedestal}
Vvcal vcal_r vss {lvcal}
* The step source is turned round, so that its pulse is positive: ngspice drops the minus sign of
* a negated term after the ? of a conditional.
Vvcalstep vcal_r vcal_d pulse(0 {lcalrows > 1 ? lcalstep : 0} {lrowstart + lcalfirst*8u + 10.8u} 2n 2n 5.196u
+ 16u {max(floor(lcalrows/2), 1)})
Rvref vref_d vref 1k
Rvthr vthr_d vthr 1k
Rvhr vhr_d vhr 1k
Rvsh vsh_d vsh 1k
Rvped vped_d vped 1k
Rvcal vcal_d vcal 1k
.ends levels
