Sample and hold testbench

.options reltol=1e-4

* supplies, with 10 mV steps for the supply runs at the end
* Both step edges are present in every run, at zero amplitude where unused, so that the runs
* share their time points up to the step.
.param step_track=0 step_hold=0
Vdd vdd 0 pwl(0 {vdd} 12.8u {vdd} 12.802u {vdd + step_track} 14.4u {vdd + step_track}
+ 14.402u {vdd + step_track + step_hold})
Vdd_sh vdd vdd_sh 0

* bias with diode loads in place of the other blocks it feeds
Xbias vbn vbc ib_ota ib_cmp ib_sh 0 vdd 0 vdd 0 bias
XMlo ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlc ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* levels through 1 kOhm
Vref_src ref_src 0 0.75
Rref ref_src vref 1k
Vhr_src hr_src 0 0.75
Rhr hr_src vhr 1k
* vsh and vped hang under vdd and follow it
Vsh_src vdd sh_src 1.0
Rsh sh_src vsh 1k
Vped_src vdd ped_src {1.0-0.028}
Rped ped_src vped 1k

* row phases, 8 us rows, 2 ns edges through 1 kOhm
Vphi_sh sh_drive 0 pulse(0 {vdd} 4.2u 2n 2n 1.398u 8u)
Rphi_sh sh_drive phi_sh 1k
Vphi_shd shd_drive 0 pulse(0 {vdd} 4.2u 2n 2n 1.448u 8u)
Rphi_shd shd_drive phi_shd 1k

* stand-in for the comparator latch, a gain bit that changes during each hold
Vg8 g8_drive 0 pulse({vdd} 0 6u 2n 2n 7.998u 16u)
Rg8 g8_drive g8 1k

* stand-in for the CDS output, one level a row in the order 0, 0.6, 0.075, 0.525, 0.15, 0.45,
* 0.225, 0.375, 0.3 V above vref, back on vref from 0.2 us of the next row
Vin in_drive 0 pwl(0 0.75
+ 4.3u 0.75 4.5u 0.75 8.2u 0.75 8.3u 0.75
+ 12.3u 0.75 12.5u 1.35 16.2u 1.35 16.3u 0.75
+ 20.3u 0.75 20.5u 0.825 24.2u 0.825 24.3u 0.75
+ 28.3u 0.75 28.5u 1.275 32.2u 1.275 32.3u 0.75
+ 36.3u 0.75 36.5u 0.9 40.2u 0.9 40.3u 0.75
+ 44.3u 0.75 44.5u 1.2 48.2u 1.2 48.3u 0.75
+ 52.3u 0.75 52.5u 0.975 56.2u 0.975 56.3u 0.75
+ 60.3u 0.75 60.5u 1.125 64.2u 1.125 64.3u 0.75
+ 68.3u 0.75 68.5u 1.05 72.2u 1.05 72.3u 0.75)
Rin in_drive in 1k

* block under test with its bus loads
Xsh in vhr vsh vped phi_sh phi_shd g8 out out_ref gain8 ib_sh vdd_sh 0 sample_hold
XCbus out 0 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XCbusref out_ref 0 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

.save v(out) v(out_ref) v(gain8) v(vdd) v(xsh.gate) i(vdd_sh)

.control
echo "nine rows of track and hold"
tran 5n 76.2u 0 20n
let held_output = v(out_ref) - v(out)
meas tran supply_level find v(vdd) at=1u
let half = supply_level / 2

compose levels values 0 0.6 0.075 0.525 0.15 0.45 0.225 0.375 0.3
compose bits values 1 0 1 0 1 0 1 0 1
let rows = 9

* fit a line to the held outputs
echo "fitting the held outputs"
let sum_x = 0
let sum_y = 0
let sum_xx = 0
let sum_xy = 0
let k = 0
while k < rows
  let t_read = 8u * k + 12.19u
  unlet held
  meas tran held find held_output at=$&t_read
  let x = levels[k]
  let sum_x = sum_x + x
  let sum_y = sum_y + held
  let sum_xx = sum_xx + x * x
  let sum_xy = sum_xy + x * held
  let k = k + 1
end
let sh_gain = (rows * sum_xy - sum_x * sum_y) / (rows * sum_xx - sum_x * sum_x)
let intercept = (sum_y - sh_gain * sum_x) / rows

* residuals, droop, leakage, headroom and the gain bit row by row
* The leakage is taken from the gate's slope once the outputs have settled, on the nominal
* hold capacitance of 0.42 pF over the gain.
echo "checking each row"
let worst = 0
let droop = 0
let gate_slope = 0
let vsd_track = 10
let vsd_hold = 10
let latch_errors = 0
let k = 0
while k < rows
  let t_read = 8u * k + 12.19u
  let t_settled = 8u * k + 5.8u
  let t_track = 8u * k + 4.25u
  let t_open = 8u * k + 5.6u
  let t_shift = 8u * k + 5.65u
  let t_sample = 8u * k + 5.5u
  let t_quiet = 8u * k + 7u
  unlet held
  unlet early
  unlet low_track
  unlet low_hold
  unlet bit_sample
  unlet bit_held
  unlet gate_quiet
  unlet gate_read
  meas tran held find held_output at=$&t_read
  meas tran early find held_output at=$&t_settled
  meas tran low_track min v(out) from=$&t_track to=$&t_open
  meas tran low_hold min v(out) from=$&t_shift to=$&t_read
  meas tran bit_sample find v(gain8) at=$&t_sample
  meas tran bit_held find v(gain8) at=$&t_read
  meas tran gate_quiet find v(xsh.gate) at=$&t_quiet
  meas tran gate_read find v(xsh.gate) at=$&t_read
  let residual = abs(held - intercept - sh_gain * levels[k])
  if residual > worst
    let worst = residual
  end
  if abs(held - early) > droop
    let droop = abs(held - early)
  end
  if abs(gate_read - gate_quiet) / (t_read - t_quiet) > gate_slope
    let gate_slope = abs(gate_read - gate_quiet) / (t_read - t_quiet)
  end
  if low_track < vsd_track
    let vsd_track = low_track
  end
  if low_hold < vsd_hold
    let vsd_hold = low_hold
  end
  if (bit_sample > half) ne (bits[k] > 0.5)
    let latch_errors = latch_errors + 1
  end
  if (bit_held > half) ne (bits[k] > 0.5)
    let latch_errors = latch_errors + 1
  end
  let k = k + 1
end

* supply current of the block over the last row
let t_end = 76.19u
let t_start = 68.19u
meas tran supply avg i(vdd_sh) from=$&t_start to=$&t_end

let pedestal_mv = intercept * 1e3
let full_scale_mv = (intercept + sh_gain * 0.605) * 1e3
let inl_pct = worst / 0.6 * 100
let droop_uv = droop * 1e6
let leak_pa = gate_slope * 0.42p / sh_gain * 1e12
let vsd_min_track_mv = vsd_track * 1e3
let vsd_min_hold_mv = vsd_hold * 1e3
let supply_ua = supply * 1e6
echo "sh_gain = $&sh_gain"
echo "pedestal_mv = $&pedestal_mv"
echo "full_scale_mv = $&full_scale_mv"
echo "inl_pct = $&inl_pct"
echo "droop_uv = $&droop_uv"
echo "leak_pa = $&leak_pa"
echo "vsd_min_track_mv = $&vsd_min_track_mv"
echo "vsd_min_hold_mv = $&vsd_min_hold_mv"
echo "latch_errors = $&latch_errors"
echo "supply_ua = $&supply_ua"

* supply steps in the second row, before and after its hold at 13.6 us
* Each run is compared with one without a step on out_ref - out over the read window, 13.8 to
* 20.2 us, at a tolerance ten times under the deck's. Both runs go onto a 5 ns grid, and the
* vectors that outlive a run are kept in the constant plot.
echo "supply steps of 10 mV while tracking and while holding"
option reltol=1e-5
setplot const
let grid = 5n
let first = floor(13.8u/grid + 0.5)
let last = floor(20.2u/grid + 0.5)
let worst_step = -1
alterparam step_track = 0
alterparam step_hold = 0
reset
tran 5n 20.2u 0 5n
linearize v(out) v(out_ref) v(vdd)
set quiet = $curplot
if length(time) ne last + 1 or abs(time[first] - 13.8u) > grid/2
  echo error: the interpolated grid does not cover the read window
  quit 1
end
foreach name step_track step_hold
  alterparam $name = 10m
  reset
  tran 5n 20.2u 0 5n
  linearize v(out) v(out_ref) v(vdd)
  if length(time) ne last + 1
    echo error: the supply runs have different grids
    quit 1
  end
  * The supply must end 10 mV above the quiet run, or no step was applied.
  let moved = v(vdd)[last] - {$quiet}.v(vdd)[last]
  if abs(moved - 10m) > 1m
    echo error: the supply did not step by 10 mV in run $name
    quit 1
  end
  let change = (v(out_ref) - v(out)) - ({$quiet}.v(out_ref) - {$quiet}.v(out))
  let window = change[first, last]
  let largest = 1e6*vecmax(abs(window))
  echo "step $name: largest $&largest uV over the read window"
  if largest > worst_step
    let worst_step = largest
  end
  alterparam $name = 0
end
if worst_step < 0
  echo error: no supply run was measured
  quit 1
end
echo "supply_step_uv = $&worst_step"
.endc
.end
