* supply steps against the held read

.include analog/column.spice
.include benches/pixel.spice
.include benches/row_driver.spice
.include benches/driven_column.spice
.include benches/pixel_column.spice

* The figure compares two runs to well under a millivolt, which needs a tolerance under that.
.option reltol=1e-5

* step size on each supply at 1.6 us (reset), 3.6 us (between the CDS samples) and 6.4 us (read
* window) of the second row
.param dd1=0 dd2=0 dd3=0 pix1=0 pix2=0 pix3=0

* supplies
* Every run carries the edges of all three instants, those not stepped at zero amplitude, so
* that every run has the same time points up to its own step.
Vdd vdd 0 pwl(0 {vdd} 9.6u {vdd} 9.602u {vdd + dd1} 11.6u {vdd + dd1} 11.602u {vdd + dd1 + dd2}
+ 14.4u {vdd + dd1 + dd2} 14.402u {vdd + dd1 + dd2 + dd3})
Vpix vpix 0 pwl(0 {vpix} 9.6u {vpix} 9.602u {vpix + pix1} 11.6u {vpix + pix1} 11.602u
+ {vpix + pix1 + pix2} 14.4u {vpix + pix1 + pix2} 14.402u {vpix + pix1 + pix2 + pix3})

* gain 8 forced
Vg8 g8_d 0 {vdd}
Rg8 g8_d force_g8 1k
Vg1 g1_d 0 0
Rg1 g1_d force_g1 1k

* photocharge in the second row, pulled from pd while TX is high
* 66 nA for 0.18 us moves the column by near 47 mV, a read near 300 mV at the output.
Iph pd 0 pwl(0 0 10.9u 0 10.91u 66n 11.09u 66n 11.1u 0)

* pixel, column line and the column under its row driver
Xbench pd force_g1 force_g8 col out_cds g8 out out_ref gain8 vdd vpix 0 pixel_column

.save v(out) v(out_ref) v(col) v(xbench.xpixel.fd) v(vdd) v(vpix)

.control
* Each stepped run is compared with the run without a step on out_ref - out, over the read
* window from 5.8 us of the second row to 4.2 us of the third. Both runs are interpolated onto
* a 1 ns grid.
let step = 10m
let tread = 13.8u
let tend = 20.2u
let grid = 1n
let first = floor(tread/grid + 0.5)

* The column line is compared at the CDS instants, 2.39 us (reset) and 5.59 us (signal) of the
* second row.
let ireset = floor(10.39u/grid + 0.5)
let isignal = floor(13.59u/grid + 0.5)

* Vectors that must outlive a run are made before the first one, in the constant plot.
let last = floor(tend/grid + 0.5)
let worst_vdd = -1
let worst_vpix = -1
let count = 0

* run without a step
reset
tran $&grid $&tend
linearize v(out) v(out_ref) v(col) v(xbench.xpixel.fd) v(vdd) v(vpix)
set quiet = $curplot
if length(time) ne last + 1 or abs(time[last] - tend) > grid/2 or abs(time[first] - tread) > grid/2
  echo error: the interpolated grid does not cover the read window
  quit 1
end
let quiet_read = 1000*(v(out_ref)[last] - v(out)[last])
let quiet_col = 1000*(v(col)[ireset] - v(col)[isignal])
echo "read without a step: $&quiet_read mV at the output, $&quiet_col mV on the column line"
if quiet_read < 200 or quiet_read > 400
  echo error: the read is not near 300 mV at the output
  quit 1
end

* steps on vdd, then on vpix, one instant a run
foreach name dd1 dd2 dd3 pix1 pix2 pix3
  alterparam $name = $&step
  reset
  tran $&grid $&tend
  linearize v(out) v(out_ref) v(col) v(xbench.xpixel.fd) v(vdd) v(vpix)
  if length(time) ne last + 1
    echo error: the two runs have different grids
    quit 1
  end
  * The stepped supply must end 10 mV above the quiet run, or no step was applied.
  let moved = 0
  if count < 3
    let moved = v(vdd)[last] - {$quiet}.v(vdd)[last]
  else
    let moved = v(vpix)[last] - {$quiet}.v(vpix)[last]
  end
  if abs(moved - step) > 1m
    echo error: the supply did not step by 10 mV in run $name
    quit 1
  end
  let change = (v(out_ref) - v(out)) - ({$quiet}.v(out_ref) - {$quiet}.v(out))
  let window = change[first, last]
  let largest = 1e6*vecmax(abs(window))
  let held_uv = 1e6*change[last]

  * moves of the CDS step on the column line and on the floating diffusion
  let column_now = v(col)[ireset] - v(col)[isignal]
  let column_quiet = {$quiet}.v(col)[ireset] - {$quiet}.v(col)[isignal]
  let column_uv = 1e6*(column_now - column_quiet)
  let fd_now = v(xbench.xpixel.fd)[ireset] - v(xbench.xpixel.fd)[isignal]
  let fd_quiet = {$quiet}.v(xbench.xpixel.fd)[ireset] - {$quiet}.v(xbench.xpixel.fd)[isignal]
  let fd_uv = 1e6*(fd_now - fd_quiet)
  echo "step $name: largest $&largest uV over the read window, $&held_uv uV at its end"
  echo "step $name: CDS step moved by $&column_uv uV on the column line, $&fd_uv uV on the floating diffusion"

  if count < 3
    if largest > worst_vdd
      let worst_vdd = largest
    end
  else
    if largest > worst_vpix
      let worst_vpix = largest
    end
  end
  alterparam $name = 0
  let count = count + 1
end

if worst_vdd < 0 or worst_vpix < 0
  echo error: a step run was not measured
  quit 1
end
echo "vdd_step_uv = $&worst_vdd"
echo "vpix_step_uv = $&worst_vpix"
.endc
.end
