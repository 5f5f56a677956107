* integral nonlinearity, column line to S/H output, both gains

.include analog/column.spice
.include benches/pixel.spice
.include benches/row_driver.spice
.include benches/driven_column.spice
.include benches/pixel_column.spice

* The gain-8 INL moved by a quarter of its limit between reltol 1e-4 and 1e-5.
.option reltol=1e-5

* photocurrent of rows 1 to 18 and the first row at gain 1, all set in .control
.param p1=0 p2=0 p3=0 p4=0 p5=0 p6=0 p7=0 p8=0 p9=0
.param p10=0 p11=0 p12=0 p13=0 p14=0 p15=0 p16=0 p17=0 p18=0
.param gain1row=10

* supplies
Vdd vdd 0 {vdd}
Vpix vpix 0 {vpix}

* gain forced to 8 from the warm-up row, then to 1 from row gain1row
Vfg8 force_g8_d 0 pwl(0 {vdd} {gain1row*8u} {vdd} {gain1row*8u + 2n} 0)
Vfg1 force_g1_d 0 pwl(0 0 {gain1row*8u} 0 {gain1row*8u + 2n} {vdd})
Rfg8 force_g8_d force_g8 1k
Rfg1 force_g1_d force_g1 1k

* photocharge per row, pulled from pd while TX is high
Iph pd 0 pwl(0 0
+ 10.9u 0 10.91u {p1} 11.09u {p1} 11.1u 0
+ 18.9u 0 18.91u {p2} 19.09u {p2} 19.1u 0
+ 26.9u 0 26.91u {p3} 27.09u {p3} 27.1u 0
+ 34.9u 0 34.91u {p4} 35.09u {p4} 35.1u 0
+ 42.9u 0 42.91u {p5} 43.09u {p5} 43.1u 0
+ 50.9u 0 50.91u {p6} 51.09u {p6} 51.1u 0
+ 58.9u 0 58.91u {p7} 59.09u {p7} 59.1u 0
+ 66.9u 0 66.91u {p8} 67.09u {p8} 67.1u 0
+ 74.9u 0 74.91u {p9} 75.09u {p9} 75.1u 0
+ 82.9u 0 82.91u {p10} 83.09u {p10} 83.1u 0
+ 90.9u 0 90.91u {p11} 91.09u {p11} 91.1u 0
+ 98.9u 0 98.91u {p12} 99.09u {p12} 99.1u 0
+ 106.9u 0 106.91u {p13} 107.09u {p13} 107.1u 0
+ 114.9u 0 114.91u {p14} 115.09u {p14} 115.1u 0
+ 122.9u 0 122.91u {p15} 123.09u {p15} 123.1u 0
+ 130.9u 0 130.91u {p16} 131.09u {p16} 131.1u 0
+ 138.9u 0 138.91u {p17} 139.09u {p17} 139.1u 0
+ 146.9u 0 146.91u {p18} 147.09u {p18} 147.1u 0)

* pixel and column
Xbench pd force_g1 force_g8 col out_cds g8 out out_ref gain8 vdd vpix 0 pixel_column

.save v(col) v(out_cds) v(out) v(out_ref) v(gain8) v(xbench.xcolumn.xcol.xcmp.inp) v(vdd) i(vdd) v(vpix) i(vpix)

.control
* The bench pixel's conversion gain moves by more than 10% over the corners, so fixed photocharges
* stop short of the range at one corner and overshoot it at another. A first run of three rows reads
* the column step of one photocurrent near each top level, and the main run scales that photocurrent
* by the ratio of the top level to its step.

* run the fit rows: 1 near the gain-8 top at gain 8, 2 near full scale at gain 1
let fitcurrent = vector(2)
let fitcurrent[0] = 95n
let fitcurrent[1] = 920n
let current8 = fitcurrent[0]
let current1 = fitcurrent[1]
alterparam p1 = $&current8
alterparam p2 = $&current1
alterparam gain1row = 2
reset
tran 5n 21.6u

* read the column step of each fit row, phi_r opening against the S/H sample
unlet fit_reset8 fit_signal8 fit_reset1 fit_signal1
meas tran fit_reset8 find v(col) at=10.39u
meas tran fit_signal8 find v(col) at=13.59u
meas tran fit_reset1 find v(col) at=18.39u
meas tran fit_signal1 find v(col) at=21.59u
let fitstep = vector(2)
let fitstep[0] = fit_reset8 - fit_signal8
let fitstep[1] = fit_reset1 - fit_signal1
if fitstep[0] <= 0 or fitstep[1] <= fitstep[0]
  echo error: the fit rows give no column step, or one that does not grow with the photocurrent
  quit 1
end

* top levels 3 mV under the 63 mV decision at gain 8 and 10 mV under full scale at gain 1
* Each aims 0.5 mV and 5 mV beyond that end, which inl_post.py checks, because the follower's gain
* still rises a little near the fit rows, so the scaled level lands up to about 1 mV off.
compose target values 0.0605 0.595
let topcurrent = fitcurrent*target/fitstep
if vecmax(topcurrent/fitcurrent) > 1.3 or vecmin(topcurrent/fitcurrent) < 0.7
  echo error: a top level lies far from its fit row
  quit 1
end
let nanoamps8 = 1e9*topcurrent[0]
let nanoamps1 = 1e9*topcurrent[1]
let millivolts8 = 1000*fitstep[0]
let millivolts1 = 1000*fitstep[1]
echo "fit rows: 95 nA gives $&millivolts8 mV, 920 nA gives $&millivolts1 mV at the column"
echo "top levels: $&nanoamps8 nA at gain 8, $&nanoamps1 nA at gain 1"

* set nine levels a gain, evenly spaced in photocurrent from dark to the top level
let k = 0
while k < 9
  let row8 = k + 1
  let row1 = k + 10
  let current8 = topcurrent[0]*k/8
  let current1 = topcurrent[1]*k/8
  alterparam p{$&row8} = $&current8
  alterparam p{$&row1} = $&current1
  let k = k + 1
end
alterparam gain1row = 10

* main run: warm-up, rows 1 to 9 at gain 8, rows 10 to 18 at gain 1, and the last read window
reset
tran 5n 156.2u
wrdata inl.dat v(col) v(out_cds) v(out) v(out_ref) v(gain8) v(xbench.xcolumn.xcol.xcmp.inp) v(vdd) i(vdd) v(vpix) i(vpix)
.endc
.end
