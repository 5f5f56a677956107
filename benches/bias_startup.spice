Bias start-up testbench

.param ramp = 1u
.param tail = 60u

* supply ramp from 0
Vdd vdd 0 pwl(0 0 {ramp} {vdd} {ramp + tail} {vdd})

* bias with diode loads in place of the blocks it feeds
Xbias vbn vbc ib_ota ib_cmp ib_sh vdd 0 bias
Vprobe ib_ota ota_load 0
XMlo ota_load ota_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlc ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMls ib_sh ib_sh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cbn vbn 0 0.1p
Cbc vbc 0 0.1p

.save i(vprobe) v(vdd)

.control
* fast ramp
echo "1 us supply ramp"
tran 10n 61u 0 20n
meas tran ifinal_fast find i(vprobe) at=60u
let error = abs(i(vprobe) / ifinal_fast - 1) - 0.01
meas tran settled_fast when error=0 cross=last
let start_fast_us = (settled_fast - 0.9u) * 1e6
set start_fast = $&start_fast_us
set current_fast = $&ifinal_fast

* slow ramp
* The step is held to 1 us so that the supply moves under 2 mV a step.
echo "1 ms supply ramp"
alterparam ramp = 1m
alterparam tail = 100u
reset
tran 1u 1.1m 0 1u
meas tran ifinal_slow find i(vprobe) at=1.1m
let error = abs(i(vprobe) / ifinal_slow - 1) - 0.01
meas tran settled_slow when error=0 cross=last
let start_slow_us = (settled_slow - 0.9m) * 1e6

* A current already within 1% at the 90% point counts as zero.
let start_fast_us = $start_fast
if start_fast_us < 0
  let start_fast_us = 0
end
if start_slow_us < 0
  let start_slow_us = 0
end
let start_us = start_fast_us
if start_slow_us > start_fast_us
  let start_us = start_slow_us
end
* A bias left in its zero-current state would still settle, so both ramps must end at one
* plausible current: the constant-gm design gives 3.6 to 6.9 uA over the corners.
let current_fast = $current_fast
if current_fast < 2.5u or current_fast > 10u
  echo error: the bias current after the fast ramp is implausible
  quit 1
end
if abs(ifinal_slow / current_fast - 1) > 0.01
  echo error: the two ramps end at different bias currents
  quit 1
end
let ib_ota_ua = ifinal_slow * 1e6
echo "start_fast_us = $&start_fast_us"
echo "start_slow_us = $&start_slow_us"
echo "start_us = $&start_us"
echo "ib_ota_ua = $&ib_ota_ua"
.endc
.end
