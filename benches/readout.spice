* whole-column readout over consecutive rows

.include analog/column.spice
.include benches/pixel.spice
.include benches/row_driver.spice
.include benches/driven_column.spice
.include benches/pixel_column.spice

* supplies
Vdd vdd 0 {vdd}
Vpix vpix 0 {vpix}

* gain decision left to the comparator
Vfg1 force_g1_d 0 0
Vfg8 force_g8_d 0 0
Rfg1 force_g1_d force_g1 1k
Rfg8 force_g8_d force_g8 1k

* photocharge per row, pulled from pd while TX is high
* rows: warm-up, 0, 20, 50, 90, 300, 580 mV, overrange, 150, 55, 72, 0 mV
Iph pd 0 pwl(0 0
+ 2.9u 0 2.91u 0.00n 3.29u 0.00n 3.3u 0
+ 10.9u 0 10.91u 0.00n 11.29u 0.00n 11.3u 0
+ 18.9u 0 18.91u 1.27n 19.29u 1.27n 19.3u 0
+ 26.9u 0 26.91u 3.25n 27.29u 3.25n 27.3u 0
+ 34.9u 0 34.91u 5.85n 35.29u 5.85n 35.3u 0
+ 42.9u 0 42.91u 19.25n 43.29u 19.25n 43.3u 0
+ 50.9u 0 50.91u 36.96n 51.29u 36.96n 51.3u 0
+ 58.9u 0 58.91u 64.41n 59.29u 64.41n 59.3u 0
+ 66.9u 0 66.91u 9.72n 67.29u 9.72n 67.3u 0
+ 74.9u 0 74.91u 3.58n 75.29u 3.58n 75.3u 0
+ 82.9u 0 82.91u 4.69n 83.29u 4.69n 83.3u 0
+ 90.9u 0 90.91u 0.00n 91.29u 0.00n 91.3u 0)

* pixel and column
Xbench pd force_g1 force_g8 col out_cds g8 out out_ref gain8 vdd vpix 0 pixel_column

.save v(col) v(out_cds) v(out) v(out_ref) v(gain8) v(xbench.xcolumn.xcol.xcmp.inp) v(vdd) i(vdd) v(vpix) i(vpix)

.control
tran 5n 100.2u
wrdata readout.dat v(col) v(out_cds) v(out) v(out_ref) v(gain8) v(xbench.xcolumn.xcol.xcmp.inp) v(vdd) i(vdd) v(vpix) i(vpix)
.endc
.end
