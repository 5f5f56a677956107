* comparator hold, overrides and kickback

.include benches/pixel.spice

* Use Gear and a tight reltol. Trapezoidal ringing on the latch nodes, and the default tolerance
* of about 2 mV on a node, each flip a strobe near the trip point.
.option method=gear reltol=1e-4

* supplies and bias
* The bias block has a supply of its own so that i(vdd) is the comparator's alone. Its other
* outputs end in diodes like the blocks they feed.
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Xbias vbn vbc ib_ota ib ib_sh 0 vddb 0 vddb 0 bias
XMlo ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMls ib_sh ib_sh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference levels through 1 kOhm
.param vreset = 1.65
Vvref vref_d 0 0.75
Vvthr vthr_d 0 0.687
Rvref vref_d vref 1k
Rvthr vthr_d vthr 1k

* row phases, 8 us rows, strobe 3.9 to 4.4 us
Vphiaz phi_az_d 0 pulse(0 {vdd} 0.2u 2n 2n 2.298u 8u)
Vclk clk_d 0 pulse(0 {vdd} 3.9u 2n 2n 0.498u 8u)
Rphiaz phi_az_d phi_az 1k
Rclk clk_d clk 1k

* overrides, force_g8 in row 4 and force_g1 in row 5
Vfg8 force_g8_d 0 pwl(0 0 24u 0 24.002u {vdd} 32u {vdd} 32.002u 0)
Vfg1 force_g1_d 0 pwl(0 0 32u 0 32.002u {vdd})
Rfg1 force_g1_d force_g1 1k
Rfg8 force_g8_d force_g8 1k

* column source
* Steps of 30 mV, 1.2 V (overrange, down to 0.45 V), 30 mV, 100 mV and 30 mV in rows 1 to 5.
Vcol col_d 0 pwl(0 {vreset} 2.8u {vreset} 3.4u {vreset-0.030} 8u {vreset-0.030} 8.2u {vreset}
+ 10.8u {vreset} 11.4u {vreset-1.2} 16u {vreset-1.2} 16.2u {vreset}
+ 18.8u {vreset} 19.4u {vreset-0.030} 24u {vreset-0.030} 24.2u {vreset}
+ 26.8u {vreset} 27.4u {vreset-0.100} 32u {vreset-0.100} 32.2u {vreset}
+ 34.8u {vreset} 35.4u {vreset-0.030} 40u {vreset-0.030})
Rcol col_d col 5k
Xline col 0 column_line

* comparator
Xdut col vref vthr phi_az clk force_g1 force_g8 g8 ib vdd 0 comparator

* next-stage load on g8
XL1N g8b g8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL1P g8b g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL2N g8bb g8 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2P g8bb g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.save v(col) v(g8) v(xdut.inp) i(vdd)
.csparam vhalf = {vdd/2}

.control
tran 1n 40u

* read g8 before phi_g and at the end of the row, after 2.5 us of hold
let expected = vector(5)
let expected[0] = 1
let expected[1] = 0
let expected[2] = 1
let expected[3] = 1
let expected[4] = 0
let errors = 0
let row = 0
while row < 5
  let tearly = row * 8u + 4.0u
  let tlate = row * 8u + 6.9u
  unlet early
  unlet late
  meas tran early find v(g8) at=$&tearly
  meas tran late find v(g8) at=$&tlate
  let bitearly = early gt vhalf
  let bitlate = late gt vhalf
  if bitearly ne expected[row]
    let errors = errors + 1
  end
  if bitlate ne expected[row]
    let errors = errors + 1
  end
  let row = row + 1
end
meas tran g8_dark_v find v(g8) at=6.9u
meas tran g8_overrange_v find v(g8) at=14.9u
meas tran g8_after_overrange_v find v(g8) at=22.9u
meas tran g8_forced_g8_v find v(g8) at=30.9u
meas tran g8_forced_g1_v find v(g8) at=38.9u

* time from the strobe edge to g8 in row 3, where g8 rises from 0
meas tran decide_at when v(g8)=$&vhalf rise=1 from=19.89u to=20.3u
let decide_ns = (decide_at - 19.901u) / 1n

* kickback on the column, at the strobes of rows 1 and 3 and at the reset of row 1
meas tran rest1 find v(col) at=3.89u
meas tran high1 max v(col) from=3.895u to=3.99u
meas tran low1 min v(col) from=3.895u to=3.99u
meas tran rest1f find v(col) at=4.39u
meas tran high1f max v(col) from=4.395u to=4.49u
meas tran low1f min v(col) from=4.395u to=4.49u
meas tran rest3 find v(col) at=19.89u
meas tran high3 max v(col) from=19.895u to=19.99u
meas tran low3 min v(col) from=19.895u to=19.99u
let kick = vector(4)
let kick[0] = high1 - rest1
let kick[1] = rest1 - low1
let kick[2] = high3 - rest3
let kick[3] = rest3 - low3
let kickback_mv = 1000 * vecmax(kick)
let kick = vector(2)
let kick[0] = high1f - rest1f
let kick[1] = rest1f - low1f
let kickback_reset_mv = 1000 * vecmax(kick)

* lowest preamplifier input in overrange, where only a gate and a p+ diffusion in the well are on it
meas tran inp_min_v min v(xdut.inp) from=10u to=16.2u

* preamplifier current, between strobes with clk low
meas tran idd avg i(vdd) from=5u to=7.5u
let ipre_ua = -idd / 1u

echo "errors = $&errors"
echo "g8_dark_v = $&g8_dark_v"
echo "g8_overrange_v = $&g8_overrange_v"
echo "g8_after_overrange_v = $&g8_after_overrange_v"
echo "g8_forced_g8_v = $&g8_forced_g8_v"
echo "g8_forced_g1_v = $&g8_forced_g1_v"
echo "decide_ns = $&decide_ns"
echo "kickback_mv = $&kickback_mv"
echo "kickback_reset_mv = $&kickback_reset_mv"
echo "ipre_ua = $&ipre_ua"
echo "inp_min_v = $&inp_min_v"
quit 0
.endc

.end
