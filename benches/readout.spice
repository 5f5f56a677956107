* whole-column readout over consecutive rows

.include analog/column.spice
.include benches/pixel.spice
.include benches/row_driver.spice
.include benches/driven_column.spice
.include benches/pixel_column.spice

* photocurrent of rows 1 to 16 and the calibration rows, both set in .control
.param p1=0 p2=0 p3=0 p4=0 p5=0 p6=0 p7=0 p8=0
.param p9=0 p10=0 p11=0 p12=0 p13=0 p14=0 p15=0 p16=0
.param calrows=0

* supplies
Vdd vdd 0 {vdd}
Vpix vpix 0 {vpix}

* gain forced to 8 in calibration rows 1 and 2 and to 1 in rows 3 and 4, else the comparator's
Vfg8 force_g8_d 0 pwl(0 0 8u 0 8.002u {calrows > 0 ? vdd : 0} 24u {calrows > 0 ? vdd : 0}
+ 24.002u 0)
Vfg1 force_g1_d 0 pwl(0 0 24u 0 24.002u {calrows > 0 ? vdd : 0} 40u {calrows > 0 ? vdd : 0}
+ 40.002u 0)
Rfg1 force_g1_d force_g1 1k
Rfg8 force_g8_d force_g8 1k

* photocharge per row, pulled from pd while TX is high
* Each pulse ends 0.3 us before TX falls, so that pd recovers before the transfer ends.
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
+ 130.9u 0 130.91u {p16} 131.09u {p16} 131.1u 0)

* pixel and column, calibration rows from row 1
Xbench pd force_g1 force_g8 col out_cds g8 out out_ref gain8 vdd vpix 0 pixel_column
+ calfirst=1 calrows={calrows}

.save v(col) v(out_cds) v(out) v(out_ref) v(gain8) v(xbench.xcolumn.xcol.xcmp.inp)
+ v(vdd) i(vdd) v(vpix) i(vpix) v(xbench.xcolumn.xcol.xsh.gate)

.control
* The bench pixel's conversion gain moves with the capacitor corner, vpix and temperature, so a
* fixed photocharge gives a different column step at each corner. A first run of the same pixel
* and column reads the step of seven photocurrents between the CDS instants, and the main run takes
* the photocurrent of each named step from a fit of step(Q) through the origin. The dark row is
* never subtracted, so a column that drifts inside a row still reads as an error.

* run the fit rows, 1 to 7, without calibration rows
compose fitcurrent values 50n 120n 300n 520n 800n 960n 1120n
let fitrows = length(fitcurrent)
let k = 0
while k < fitrows
  let fitrow = k + 1
  let fitvalue = fitcurrent[k]
  alterparam p{$&fitrow} = $&fitvalue
  let k = k + 1
end
reset
tran 5n 61.6u 0 20n

* read the column step of each fit row, phi_r opening against the S/H sample
let fitstep = vector(fitrows)*0
let k = 0
while k < fitrows
  let treset = (k + 1)*8u + 2.39u
  let tsignal = (k + 1)*8u + 5.59u
  unlet fit_col_reset fit_col_signal
  meas tran fit_col_reset find v(col) at=$&treset
  meas tran fit_col_signal find v(col) at=$&tsignal
  let fitstep[k] = fit_col_reset - fit_col_signal
  let k = k + 1
end
if fitstep[0] <= 0
  echo error: the first fit row gives no column step
  quit 1
end
let k = 1
while k < fitrows
  if fitstep[k] <= fitstep[k - 1]
    echo error: the column step does not grow with the photocurrent
    quit 1
  end
  let k = k + 1
end
if fitstep[fitrows - 1] < 0.6
  echo error: the fit rows do not reach a 0.6 V column step
  quit 1
end

* fit step(Q) = c1 x + c2 x^2 + ... + c5 x^5, x = Q/100 nA, each point weighted by 1/step
* The follower's gain rises by about 8% over the range, most of it below 150 mV, and a quartic
* still missed the 580 mV step by 0.6 mV at ss_cold.
let order = 5
let x = fitcurrent/100n
let normal = vector(order*order)*0
let right = vector(order)*0
let i = 0
while i < order
  let basis_i = x^(i + 1)/fitstep
  let right[i] = mean(basis_i)*fitrows
  let j = 0
  while j < order
    let basis_j = x^(j + 1)/fitstep
    let normal[i*order + j] = mean(basis_i*basis_j)*fitrows
    let j = j + 1
  end
  let i = i + 1
end

* solve the normal equations by elimination and back substitution
let k = 0
while k < order
  let i = k + 1
  while i < order
    let factor = normal[i*order + k]/normal[k*order + k]
    let j = k
    while j < order
      let normal[i*order + j] = normal[i*order + j] - factor*normal[k*order + j]
      let j = j + 1
    end
    let right[i] = right[i] - factor*right[k]
    let i = i + 1
  end
  let k = k + 1
end
let coefficient = vector(order)*0
let i = order - 1
while i >= 0
  let total = right[i]
  let j = i + 1
  while j < order
    let total = total - normal[i*order + j]*coefficient[j]
    let j = j + 1
  end
  let coefficient[i] = total/normal[i*order + i]
  let i = i - 1
end

* report the fit
let k = 0
while k < fitrows
  let fitx = x[k]
  let fitted = 0
  let i = order - 1
  while i >= 0
    let fitted = (fitted + coefficient[i])*fitx
    let i = i - 1
  end
  let measured = 1000*fitstep[k]
  let residual = 1000*fitted - measured
  let nanoamps = 1e9*fitcurrent[k]
  echo "fit row: $&nanoamps nA, step $&measured mV, fit less measured $&residual mV"
  let k = k + 1
end

* plan of the main run: warm-up, four calibration rows, then the named pixel rows
* kind 0 warm-up, 1 calibration, 2 pixel, 3 overrange; gain forced in calibration rows only
compose kind values 0 1 1 1 1 2 2 2 2 2 2 2 2 2 3 2 2
compose gain values 0 8 8 1 1 0 0 0 0 0 0 0 0 0 0 0 0
compose named values 0 0 0.06 0 0.06 0 0.02 0.05 0.061 0.065 0.09 0.15 0.3 0.58 0 0.03 0
let planrows = length(kind)
let photo = vector(planrows)*0

* invert the fit for each named pixel step by Newton's method
let k = 0
while k < planrows
  if kind[k] = 2
    let target = named[k]
    let xq = target/coefficient[0]
    let pass = 0
    while pass < 40
      let value = 0
      let slope = 0
      let i = order - 1
      while i >= 0
        let slope = slope*xq + value
        let value = value*xq + coefficient[i]
        let i = i - 1
      end
      let slope = value + xq*slope
      let value = value*xq
      let xq = xq - (value - target)/slope
      let pass = pass + 1
    end
    let miss = abs(value - target)
    if miss > 1u or xq < 0 or xq > x[fitrows - 1]
      echo error: no photocurrent inside the fit range for a named step
      quit 1
    end
    let photo[k] = 100n*xq
  end
  let k = k + 1
end

* overrange at 1.75 times the photocurrent of the largest named step
let overcurrent = 1.75*vecmax(photo)
let k = 0
while k < planrows
  if kind[k] = 3
    let photo[k] = overcurrent
  end
  let k = k + 1
end

* set the photocurrents and the calibration rows of the main run
let k = 1
while k < planrows
  let rowcurrent = photo[k]
  alterparam p{$&k} = $&rowcurrent
  let k = k + 1
end
alterparam calrows = 4

* keep the plan beside the waveforms
* The loops before the first run leave their vectors in the constant plot, which every plot
* sees, so the plan's vectors take names that no loop uses.
let planrow = vector(planrows)
setplot new
let planindex = tran1.planrow
let plankind = tran1.kind
let plangain = tran1.gain
let plannamed = tran1.named
let plancurrent = tran1.photo
setscale planindex
wrdata readout_plan.dat plankind plangain plannamed plancurrent

* main run: warm-up, calibration rows 1 to 4, pixel rows 5 to 16, and the last read window
reset
tran 5n 140.3u 0 20n
wrdata readout.dat v(col) v(out_cds) v(out) v(out_ref) v(gain8) v(xbench.xcolumn.xcol.xcmp.inp)
+ v(vdd) i(vdd) v(vpix) i(vpix) v(xbench.xcolumn.xcol.xsh.gate)
.endc
.end
