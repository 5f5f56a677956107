* held outputs switched onto the ADC bus

.include analog/column.spice
.include benches/pixel.spice
.include benches/row_driver.spice
.include benches/driven_column.spice
.include benches/pixel_column.spice

* The figure compares two runs to 73 uV, which needs a tolerance well under that.
.option reltol=1e-5

.param photo=0 switched=0 buslevel=0.3

* supplies
Vdd vdd 0 {vdd}
Vpix vpix 0 {vpix}

* gain 8 forced
Vg8 g8_d 0 {vdd}
Rg8 g8_d force_g8 1k
Vg1 g1_d 0 0
Rg1 g1_d force_g1 1k

* photocharge in the second row, pulled from pd while TX is high
* 66 nA for 0.18 us moves the column by near 47 mV, a read near 300 mV at the output.
Iph pd 0 pwl(0 0 10.9u 0 10.91u {photo} 11.09u {photo} 11.1u 0)

* pixel, column line and the column, with a stub of wire in place of the bus loads
Xbench pd force_g1 force_g8 col out_cds g8 out out_ref gain8 vdd vpix 0 pixel_column bus=0

* other column's level, through 1 kOhm and a switch that opens at 5.9 us of the second row
Vlevel level_d 0 {buslevel}
Rlevel level_d level 1k
Vpre pre_d 0 pwl(0 {vdd} 13.9u {vdd} 13.902u 0)
Vpreb preb_d 0 pwl(0 0 13.9u 0 13.902u {vdd})
Rpre pre_d pre 1k
Rpreb preb_d pre_b 1k
Xpre level bus pre pre_b vdd 0 bus_switch
Xpreref level bus_ref pre pre_b vdd 0 bus_switch

* ADC buses, 1.5 pF each
XCbus bus 0 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XCbusref bus_ref 0 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

* bus switches, closing at 6.0 us of the second row
* Each path is 300 Ohm of kit resistor in series with the switch's own on-resistance. In the
* undisturbed run the gates keep their edges at zero amplitude, so both runs have the same
* time points up to 6.0 us.
Von on_d 0 pwl(0 0 14.0u 0 14.002u {switched*vdd})
Voff off_d 0 pwl(0 {vdd} 14.0u {vdd} 14.002u {vdd - switched*vdd})
Ron on_d on 1k
Roff off_d off 1k
XRout out out_r 0 sky130_fd_pr__res_high_po_5p73 l=4
XRref out_ref ref_r 0 sky130_fd_pr__res_high_po_5p73 l=4
Xsel out_r bus on off vdd 0 bus_switch
Xselref ref_r bus_ref on off vdd 0 bus_switch

* multiplexer switch, near 50 to 160 Ohm from 0.3 to 1.4 V
.subckt bus_switch a b on off vdd vss
XMn a on b vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMp a off b vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends bus_switch

.save v(out) v(out_ref) v(bus) v(bus_ref)

.control
* Each read is compared with the same read undisturbed, on out_ref - out at the same instants,
* from 6.0 us of its row to the end of the read window at 4.2 us of the next. Both runs are
* interpolated onto a 1 ns grid.
let band = 73u
let tclose = 14.0u
let tend = 20.2u
let grid = 1n
compose photos values 0 66n
compose levels values 0.3 1.4
let worst = -1

* Vectors that must outlive a run are made before the first one, in the constant plot.
let first = floor(tclose/grid + 0.5)
let last = floor(tend/grid + 0.5)
let photocurrent = 0
let level = 0
let b = 0

let p = 0
while p < 2
  let photocurrent = photos[p]
  alterparam photo = $&photocurrent

  * undisturbed read
  alterparam switched = 0
  reset
  tran $&grid $&tend
  linearize v(out) v(out_ref)
  set quiet = $curplot
  if length(time) ne last + 1 or abs(time[last] - tend) > grid/2 or abs(time[first] - tclose) > grid/2
    echo error: the interpolated grid does not cover the read window
    quit 1
  end
  let dark = 1000*(v(out_ref)[first] - v(out)[first])
  echo "undisturbed read at 6.0 us, photocurrent $&photocurrent: $&dark mV"

  let b = 0
  while b < 2
    let level = levels[b]
    alterparam buslevel = $&level
    alterparam switched = 1
    reset
    tran $&grid $&tend
    linearize v(bus) v(bus_ref) v(out)
    if length(time) ne last + 1
      echo error: the two runs have different grids
      quit 1
    end

    * The bus must start at its precharge level and be pulled to the column's.
    let start = v(bus)[first]
    if abs(start - level) > 0.02
      echo error: the bus was not precharged
      quit 1
    end
    let error = (v(bus_ref) - v(bus)) - ({$quiet}.v(out_ref) - {$quiet}.v(out))
    let outside = abs(error) gt band
    let index = vector(length(error))
    let marks = outside*index
    let window = marks[first, last]
    let lastout = vecmax(window)
    if lastout < first
      echo error: the bus never left the band, so no crossing
      quit 1
    end
    if lastout >= last
      echo error: out_ref - out on the bus is still outside the band at the end of the read window
      quit 1
    end
    let settle = (time[lastout + 1] - tclose)*1e9
    let residual = 1e6*error[last]
    echo "photocurrent $&photocurrent, bus from $&level V: in the band after $&settle ns, $&residual uV at the end"
    if settle > worst
      let worst = settle
    end
    let b = b + 1
  end
  let p = p + 1
end

if worst < 0
  echo error: no settling time was measured
  quit 1
end
echo "settle_ns = $&worst"
.endc
.end
