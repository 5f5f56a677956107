* comparator decision point

.include benches/pixel.spice

* Use Gear and a tight reltol. Trapezoidal ringing on the latch nodes, and the default tolerance
* of about 2 mV on a node, each flip a strobe near the trip point.
.option method=gear reltol=1e-4

* supplies
* The bias block has a supply of its own so that i(vdd) is the comparator's alone.
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* reference levels through 1 kOhm
.param vreset = 1.65
Vvref vref_d 0 0.75
Vvthr vthr_d 0 0.687
Rvref vref_d vref 1k
Rvthr vthr_d vthr 1k

* auto-zero phase and strobes, one every 50 ns from 3.9 us
Vphiaz phi_az_d 0 pulse(0 {vdd} 0.2u 2n 2n 2.298u 20u)
Vclk clk_d 0 pulse(0 {vdd} 3.9u 2n 2n 18n 50n)
Vfg1 force_g1_d 0 0
Vfg8 force_g8_d 0 0
Rphiaz phi_az_d phi_az 1k
Rclk clk_d clk 1k
Rfg1 force_g1_d force_g1 1k
Rfg8 force_g8_d force_g8 1k

* column source
* The column falls with TX and then ramps, so strobe k (from 0) sees a step of 50 + k mV up to
* 58 mV, 0.2 mV more a strobe up to 68 mV at k = 58, and 1 mV more a strobe up to 76 mV at k = 66.
* The column lags its source by 10 ns, so the step is read on the column node itself.
Vcol col_d 0 pwl(0 {vreset} 2.8u {vreset} 3.4u {vreset-0.040} 3.9u {vreset-0.050} 4.3u {vreset-0.058}
+ 6.8u {vreset-0.068} 7.2u {vreset-0.076} 7.25u {vreset-0.077})
Rcol col_d col 5k

* comparator after the column's devices ahead of it
* Mismatch draws follow instance order, so the bench pixel (parked at 0 V), the line and the bias
* come first as in the column run, and each sample's comparator is the one of that mismatched
* column. The bias outputs of the OTA and S/H end in diodes like the blocks they feed.
Xpixel 0 0 0 0 0 0 0 pixel
Xline col 0 column_line
Xbias vbn vbc ib_ota ib ib_sh 0 vddb 0 vddb 0 bias
Xdut col vref vthr phi_az clk force_g1 force_g8 g8 ib vdd 0 comparator
XMlo ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMls ib_sh ib_sh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* next-stage load on g8
XL1N g8b g8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL1P g8b g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL2N g8bb g8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2P g8bb g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.save v(col) v(g8) v(xdut.inp) v(xdut.inn) v(xdut.outp) v(xdut.outm)

.control
tran 1n 7.25u

* find the first strobe that gives gain 1
let period = 50n
let first = 3.9u
let tflip = -1
meas tran vaz find v(col) at=2.45u
meas tran tflip when v(g8)=0.9 fall=1 from=3.89u
meas tran g8end find v(g8) at=7.24u

if tflip < first
  echo error: g8 never fell from 1 to 0, so the decision lies outside 50 to 76 mV
  quit 1
end
let strobe = floor((tflip - first) / period)
if strobe < 1
  echo error: g8 was 0 at the first strobe, the decision lies below the staircase
  quit 1
end
if g8end > 0.9
  echo error: g8 is 1 again at the last strobe
  quit 1
end
let tafter = tflip + 10n
meas tran g8after max v(g8) from=$&tafter to=7.24u
if g8after > 0.9
  echo error: g8 rose again after it fell, a glitch or a second crossing
  quit 1
end

* read the column 1 ns into the strobe edge, on the strobe that flipped and the one before
let tnow = first + strobe * period + 1n
let tbefore = tnow - period
meas tran cnow find v(col) at=$&tnow
meas tran cbefore find v(col) at=$&tbefore
let decision = 1000 * (vaz - (cnow + cbefore) / 2)

* take the preamplifier gain over the last four strobes before the flip
let tgain = tnow - 3n
let tgainbefore = tgain - 4 * period
if strobe < 4
  let tgainbefore = first - 3n
end
meas tran inp1 find v(xdut.inp) at=$&tgainbefore
meas tran inn1 find v(xdut.inn) at=$&tgainbefore
meas tran outp1 find v(xdut.outp) at=$&tgainbefore
meas tran outm1 find v(xdut.outm) at=$&tgainbefore
meas tran inp2 find v(xdut.inp) at=$&tgain
meas tran inn2 find v(xdut.inn) at=$&tgain
meas tran outp2 find v(xdut.outp) at=$&tgain
meas tran outm2 find v(xdut.outm) at=$&tgain
let gain = ((outp2 - outm2) - (outp1 - outm1)) / ((inp2 - inn2) - (inp1 - inn1))

echo "decision_mv = $&decision"
echo "preamp_gain = $&gain"
quit 0
.endc

.end
