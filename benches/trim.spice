Bias trim pick testbench

.include analog/column.spice
.include benches/pixel.spice
.include benches/row_driver.spice
.include benches/driven_column.spice
.include benches/pixel_column.spice

* Settling to 0.6 mV needs a node tolerance well under that.
.option method=gear reltol=1e-4

.param code = 2
.param rowstart = 0
.param charge_scale = 1

* supplies
Vdd vdd 0 {vdd}
Vpix vpix 0 {vpix}

* gain 8 forced
Vg8 g8_d 0 {vdd}
Rg8 g8_d force_g8 1k
Vg1 g1_d 0 0
Rg1 g1_d force_g1 1k

* photocharge in the second row, pulled from pd while TX is high
Iph pd 0 pwl(0 0 {rowstart + 10.9u} 0 {rowstart + 10.91u} {105n*charge_scale}
+ {rowstart + 11.09u} {105n*charge_scale} {rowstart + 11.1u} 0)

* pixel, column line and the column under its row driver
Xbench pd force_g1 force_g8 col out_cds g8 out out_ref gain8 vdd vpix 0 pixel_column
+ rowstart={rowstart} trim={code}

* comparator latch resolved at the start
* The operating point can leave the SR latch balanced at mid-supply, which adds 160 uA to an
* idle run that has no strobe to end it.
.ic v(xbench.xcolumn.xcol.xcmp.q)=0 v(xbench.xcolumn.xcol.xcmp.qb)={vdd}

.save v(col) v(out_cds) v(vdd) i(vdd) v(vpix) i(vpix)

.control
* idle vdd current at each code, with the row driver stopped
* Each run gives the bias 4 us to start, and the two halves of the rest must agree.
alterparam rowstart = 100u
let k = 0
while k < 4
  alterparam code = $&k
  reset
  tran 10n 10u
  meas tran idle_early avg i(vdd) from=4u to=7u
  meas tran idle_late avg i(vdd) from=7u to=10u
  if abs(idle_late/idle_early - 1) > 1m
    echo error: the idle current had not settled
    quit 1
  end
  let idle_ua = -1e6*idle_late
  if k = 0
    set idle0 = $&idle_ua
  end
  if k = 1
    set idle1 = $&idle_ua
  end
  if k = 2
    set idle2 = $&idle_ua
  end
  if k = 3
    set idle3 = $&idle_ua
  end
  let k = k + 1
end

* pick the code nearest the target
* The current must grow with the code, or the trim is broken.
let idle = vector(4)
let idle[0] = $idle0
let idle[1] = $idle1
let idle[2] = $idle2
let idle[3] = $idle3

* target: the column's idle vdd current at code 2 at the typical corner (tt, typical resistors
* and capacitors), read by the idle runs of this testbench
set target = 179.63
let target_ua = $target
let picked = 0
let k = 0
while k < 4
  if k > 0
    if idle[k] <= idle[k - 1]
      echo error: the idle current does not grow with the trim code
      quit 1
    end
  end
  if abs(idle[k] - target_ua) < abs(idle[picked] - target_ua)
    let picked = k
  end
  let k = k + 1
end
if idle[0] < 50 or idle[3] > 500
  echo error: the idle current is implausible
  quit 1
end
set picked_code = $&picked
set idle_all = ( $idle0 $idle1 $idle2 $idle3 )

* scale the photocharge for a 75 mV column step, at the picked code
alterparam code = $picked_code
alterparam rowstart = 0
reset
tran 2n 13.6u
meas tran probe_reset find v(col) at=10.39u
meas tran probe_signal find v(col) at=13.59u
let probe_step = probe_reset - probe_signal
if probe_step < 0.03 or probe_step > 0.15
  echo error: the probe row moved the column by an implausible step
  quit 1
end
let scale = 0.075 / probe_step
alterparam charge_scale = $&scale
reset

* gain-8 settling of a 0.6 V step and power over the whole second row
tran 1n 16u
meas tran final find v(out_cds) at=13.59u
meas tran start find v(out_cds) at=10.39u
let distance = abs(v(out_cds) - final)
meas tran last_exit when distance=0.6m cross=last from=12.2u to=13.59u
let settle = (last_exit - 12.2u)*1e9
let step = final - start
if step < 0.55 or step > 0.65
  echo error: the output step is not near 0.6 V
  quit 1
end
let power = -(v(vdd)*i(vdd) + v(vpix)*i(vpix))
meas tran row_power avg power from=8u to=16u
let power_uw = 1e6*row_power

let idle0_ua = $idle0
let idle1_ua = $idle1
let idle2_ua = $idle2
let idle3_ua = $idle3
let code = $picked_code
let target_ua = $target
echo "idle0_ua = $&idle0_ua"
echo "idle1_ua = $&idle1_ua"
echo "idle2_ua = $&idle2_ua"
echo "idle3_ua = $&idle3_ua"
echo "target_ua = $&target_ua"
echo "code = $&code"
echo "power_uw = $&power_uw"
echo "settle_ns = $&settle"
.endc
.end
