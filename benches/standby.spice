Standby and wake testbench

.include analog/column.spice
.include benches/pixel.spice
.include benches/row_driver.spice
.include benches/driven_column.spice
.include benches/pixel_column.spice

* first run: 16 us in standby, rows from the fall of pd
* second run: supplies from 0 V in 1 us, pd low, rows from the end of the ramp
* The row driver and the levels sit at their idle levels from the start, so every switch of the
* column is off while the supplies rise.
.param rowstart = 16u
.param standby = 1
.param cold = 0
.param ramp = 1u

* supplies through 1 Ohm of source impedance
Vdd vdd_s 0 pwl(0 {cold > 0 ? 0 : vdd} {ramp} {vdd})
Vpix vpix_s 0 pwl(0 {cold > 0 ? 0 : vpix} {ramp} {vpix})
Rdd vdd_s vdd 1
Rpix vpix_s vpix 1

* gain left to the comparator
Vfg8 fg8_d 0 0
Vfg1 fg1_d 0 0
Rfg8 fg8_d force_g8 1k
Rfg1 fg1_d force_g1 1k

* equal photocharge every row, pulled from pd while TX is high
* 70 nA for 0.17 us moves the column by about 40 mV, a gain-8 read near 0.3 V.
Iph pd 0 pulse(0 70n {rowstart + 2.9u} 10n 10n 0.17u 8u)

* pixel and column
Xbench pd force_g1 force_g8 col out_cds g8 out out_ref gain8 vdd vpix 0 pixel_column
+ rowstart={rowstart} standby={standby}

* comparator latch resolved at the start
* The operating point can leave the two NOR gates of the SR latch balanced at mid-supply, where
* they draw 160 uA at ff_hot. Noise ends that state at once in silicon, but a transient never
* leaves it, so it is broken here. The supply ramp starts everything at 0 V.
.ic v(xbench.xcolumn.xcol.xcmp.q)=0 v(xbench.xcolumn.xcol.xcmp.qb)={cold > 0 ? 0 : vdd}

.save v(out) v(out_ref) i(vdd) i(vpix)

.control
* Each read is out_ref - out at 6.9 us of its row, inside the read window and before the sink
* gate is sampled. The last row after wake, once it matches the row before, is the steady read
* of both runs.
let rows_wake = 4
let rows_cold = 3
let tolerance = 2m
let settled = 0.5m

echo "standby for 16 us, then four rows"
tran 5n 48u
let reads_wake = vector(rows_wake)
let k = 0
while k < rows_wake
  let tread = 16u + k*8u + 6.9u
  unlet read_out read_ref
  meas tran read_out find v(out) at=$&tread
  meas tran read_ref find v(out_ref) at=$&tread
  if length(read_out) = 0 or length(read_ref) = 0
    echo error: a row read after wake was not measured
    quit 1
  end
  let reads_wake[k] = read_ref - read_out
  let k = k + 1
end

* standby current, each supply's mean over the last 6 us of standby
* The vpix figure carries the bench pixel's leakage as well, because the pixel shares the
* supply. The row driver and the levels have sources of their own and drive only gates.
meas tran vdd_early avg i(vdd) from=10u to=13u
meas tran vdd_late avg i(vdd) from=13u to=16u
meas tran vpix_early avg i(vpix) from=10u to=13u
meas tran vpix_late avg i(vpix) from=13u to=16u
if length(vdd_late) = 0 or length(vpix_late) = 0 or length(vdd_early) = 0 or length(vpix_early) = 0
  echo error: the standby current was not measured
  quit 1
end
let standby_vdd_ua = -1e6*(vdd_early + vdd_late)/2
let standby_vpix_ua = -1e6*(vpix_early + vpix_late)/2
let drift_ua = 1e6*(abs(vdd_late - vdd_early) + abs(vpix_late - vpix_early))
if drift_ua > 0.05 + 0.05*(standby_vdd_ua + standby_vpix_ua)
  echo error: the standby current had not settled
  quit 1
end
let standby_ua = standby_vdd_ua + standby_vpix_ua
set standby_vdd = $&standby_vdd_ua
set standby_vpix = $&standby_vpix_ua
set standby_total = $&standby_ua

* steady read, from the last row after it has matched the row before
let steady = reads_wake[rows_wake - 1]
if abs(steady - reads_wake[rows_wake - 2]) > settled
  echo error: the last two rows after wake differ, so no steady read
  quit 1
end
if steady < 0.1 or steady > 0.5
  echo error: the steady read is not a gain-8 read of the photocharge
  quit 1
end

* first row from which every read stays within tolerance
let wake_row = rows_wake
let k = rows_wake - 1
while k >= 0
  if abs(reads_wake[k] - steady) > tolerance
    break
  end
  let wake_row = k
  let k = k - 1
end
set wake = $&wake_row
set steady_read = $&steady
let k = 0
while k < rows_wake
  let read_mv = 1000*reads_wake[k]
  echo "wake row $&k: read $&read_mv mV"
  let k = k + 1
end

echo "supplies from 0 V in 1 us, rows from 1 us"
alterparam cold = 1
alterparam standby = 0
alterparam rowstart = 1u
reset
tran 5n 25u
let steady = $steady_read
let reads_cold = vector(rows_cold)
let k = 0
while k < rows_cold
  let tread = 1u + k*8u + 6.9u
  unlet read_out read_ref
  meas tran read_out find v(out) at=$&tread
  meas tran read_ref find v(out_ref) at=$&tread
  if length(read_out) = 0 or length(read_ref) = 0
    echo error: a row read after the supply ramp was not measured
    quit 1
  end
  let reads_cold[k] = read_ref - read_out
  let k = k + 1
end
let cold_row = rows_cold
let k = rows_cold - 1
while k >= 0
  if abs(reads_cold[k] - steady) > tolerance
    break
  end
  let cold_row = k
  let k = k - 1
end
let k = 0
while k < rows_cold
  let read_mv = 1000*reads_cold[k]
  echo "cold row $&k: read $&read_mv mV"
  let k = k + 1
end

let standby_vdd_ua = $standby_vdd
let standby_vpix_ua = $standby_vpix
let standby_ua = $standby_total
let wake_row = $wake
let steady_mv = 1000*steady
echo "standby_ua = $&standby_ua"
echo "standby_vdd_ua = $&standby_vdd_ua"
echo "standby_vpix_ua = $&standby_vpix_ua"
echo "wake_row = $&wake_row"
echo "cold_start_row = $&cold_row"
echo "steady_read_mv = $&steady_mv"
.endc
.end
