Bias start-up testbench

.param ramp = 1u
.param tail = 60u
.param vline = 1.6

* supplies ramped from 0 together
Vdd vdd 0 pwl(0 0 {ramp} {vdd} {ramp + tail} {vdd})
Vpix vpix 0 pwl(0 0 {ramp} {vpix} {ramp + tail} {vpix})

* bias with diode loads in place of the blocks it feeds
Xbias vbn vbc ib_ota ib_cmp ib_sh 0 vdd 0 vdd 0 bias
Vprobe ib_ota ota_load 0
XMlo ota_load ota_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlc ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMls ib_sh ib_sh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* column sink on vbn and vbc, in a pixel row
Xsink col vcal phi_cal phi_cal_b phi_bs 0 vbn vbc vpix 0 column_sink

* column line and vcal near 1.6 V through 1 kOhm
* The line rises with the supply, as a pixel follower on vpix would.
Vline line 0 pwl(0 0 {ramp} {vline} {ramp + tail} {vline})
Rline line line_probe 1k
Vsinkprobe line_probe col 0
Rvcal line vcal 1k

* calibration gate off through the row driver's 1 kOhm
Rcal phi_cal 0 1k
Rcalb vpix phi_cal_b 1k

* sink gate sampled from 7.0 to 7.8 us of every row
* The row driver runs from vpix, so the pulse is scaled by the ramping supply.
Vbs_clock bs_clock 0 pulse(0 1 7.0u 2n 2n 0.798u 8u)
Bbs bs_d 0 v = v(vpix) * v(bs_clock)
Rbs bs_d phi_bs 1k

.save i(vprobe) i(vsinkprobe) v(vdd)

.control
* fast ramp
echo "1 us supply ramp"
tran 10n 61u 0 20n
meas tran core_final_fast find i(vprobe) at=60u
meas tran sink_final_fast find i(vsinkprobe) at=60u
let core_error = abs(i(vprobe) / core_final_fast - 1) - 0.01
let sink_error = abs(i(vsinkprobe) / sink_final_fast - 1) - 0.01

* held sink current
* While phi_bs is high the sink carries about 2% more than it holds, so each sample window,
* with 20 ns for the gate to settle after it, counts as inside the band.
let phase = time - 8u * floor(time / 8u)
let sampling = (phase ge 7.0u) and (phase lt 7.82u)
let sink_held = sink_error * (1 - sampling) - sampling

* A failed measure keeps the value set here, which the checks below refuse.
let core_settled_fast = -1
let sink_cross_fast = -1
meas tran core_settled_fast when core_error=0 cross=last
meas tran sink_cross_fast when sink_held=0 cross=last
if core_settled_fast < 0 or sink_cross_fast < 0
  echo error: a current never crossed its 1% band after the fast ramp
  quit 1
end

* A held current that enters its band as a window opens settles only when the window closes.
* Up to 1 us before the window is taken as its start, because the slow run's step is 1 us.
let sink_settled_fast = sink_cross_fast
let sink_phase = sink_cross_fast - 8u * floor(sink_cross_fast / 8u)
if sink_phase > 6u and sink_phase < 7.82u
  let sink_settled_fast = sink_settled_fast - sink_phase + 7.8u
end
let core_fast_us = (core_settled_fast - 0.9u) * 1e6
let sink_fast_us = (sink_settled_fast - 0.9u) * 1e6
set core_fast = $&core_fast_us
set sink_fast = $&sink_fast_us
set core_current_fast = $&core_final_fast
set sink_current_fast = $&sink_final_fast

* slow ramp
* The step is held to 1 us so that the supply moves under 2 mV a step.
echo "1 ms supply ramp"
alterparam ramp = 1m
alterparam tail = 100u
reset
tran 1u 1.1m 0 1u
meas tran core_final_slow find i(vprobe) at=1.1m
meas tran sink_final_slow find i(vsinkprobe) at=1.1m
let core_error = abs(i(vprobe) / core_final_slow - 1) - 0.01
let sink_error = abs(i(vsinkprobe) / sink_final_slow - 1) - 0.01
let phase = time - 8u * floor(time / 8u)
let sampling = (phase ge 7.0u) and (phase lt 7.82u)
let sink_held = sink_error * (1 - sampling) - sampling
let core_settled_slow = -1
let sink_cross_slow = -1
meas tran core_settled_slow when core_error=0 cross=last
meas tran sink_cross_slow when sink_held=0 cross=last
if core_settled_slow < 0 or sink_cross_slow < 0
  echo error: a current never crossed its 1% band after the slow ramp
  quit 1
end
let sink_settled_slow = sink_cross_slow
let sink_phase = sink_cross_slow - 8u * floor(sink_cross_slow / 8u)
if sink_phase > 6u and sink_phase < 7.82u
  let sink_settled_slow = sink_settled_slow - sink_phase + 7.8u
end
let core_slow_us = (core_settled_slow - 0.9m) * 1e6
let sink_slow_us = (sink_settled_slow - 0.9m) * 1e6

* A bias left in its zero-current state would still settle, so both ramps must end at one
* plausible current: the constant-gm design gives 3.6 to 6.9 uA over the corners, and the
* sink 10 to 20 uA.
let core_current_fast = $core_current_fast
let sink_current_fast = $sink_current_fast
if core_current_fast < 2.5u or core_current_fast > 10u
  echo error: the bias current after the fast ramp is implausible
  quit 1
end
if sink_current_fast < 5u or sink_current_fast > 30u
  echo error: the sink current after the fast ramp is implausible
  quit 1
end
if abs(core_final_slow / core_current_fast - 1) > 0.01
  echo error: the two ramps end at different bias currents
  quit 1
end
if abs(sink_final_slow / sink_current_fast - 1) > 0.01
  echo error: the two ramps end at different sink currents
  quit 1
end

* A current already within 1% at the 90% point counts as zero.
let core_fast_us = $core_fast
let sink_fast_us = $sink_fast
if core_fast_us < 0
  let core_fast_us = 0
end
if sink_fast_us < 0
  let sink_fast_us = 0
end
if core_slow_us < 0
  let core_slow_us = 0
end
if sink_slow_us < 0
  let sink_slow_us = 0
end

* worst of both ramps, core and sink
let start_core_us = core_fast_us
if core_slow_us > start_core_us
  let start_core_us = core_slow_us
end
let start_sink_us = sink_fast_us
if sink_slow_us > start_sink_us
  let start_sink_us = sink_slow_us
end
let start_us = start_core_us
if start_sink_us > start_us
  let start_us = start_sink_us
end

let ib_ota_ua = core_final_slow * 1e6
let i_sink_ua = sink_final_slow * 1e6
echo "core_fast_us = $&core_fast_us"
echo "core_slow_us = $&core_slow_us"
echo "sink_fast_us = $&sink_fast_us"
echo "sink_slow_us = $&sink_slow_us"
echo "start_core_us = $&start_core_us"
echo "start_sink_us = $&start_sink_us"
echo "start_us = $&start_us"
echo "ib_ota_ua = $&ib_ota_ua"
echo "i_sink_ua = $&i_sink_ua"
.endc
.end
