* integral nonlinearity, column line to S/H output, both gains

.include analog/column.spice
.include benches/pixel.spice
.include benches/row_driver.spice
.include benches/driven_column.spice
.include benches/pixel_column.spice

* supplies
Vdd vdd 0 {vdd}
Vpix vpix 0 {vpix}

* gain forced: 8 for the warm-up and nine rows, then 1 for nine rows
Vfg8 force_g8_d 0 pwl(0 {vdd} 80u {vdd} 80.002u 0)
Vfg1 force_g1_d 0 pwl(0 0 80u 0 80.002u {vdd})
Rfg8 force_g8_d force_g8 1k
Rfg1 force_g1_d force_g1 1k

* photocharge per row: warm-up, 0 to 70 mV in nine levels, 0 to 600 mV in nine levels
* The bench pixel converts near 1.3 mV per nA of photocurrent over the 0.38 us of TX at tt.
Iph pd 0 pwl(0 0
+ 2.9u 0 2.91u 0.0n 3.29u 0.0n 3.3u 0
+ 10.9u 0 10.91u 0.0n 11.29u 0.0n 11.3u 0
+ 18.9u 0 18.91u 7.1n 19.29u 7.1n 19.3u 0
+ 26.9u 0 26.91u 13.0n 27.29u 13.0n 27.3u 0
+ 34.9u 0 34.91u 19.8n 35.29u 19.8n 35.3u 0
+ 42.9u 0 42.91u 26.7n 43.29u 26.7n 43.3u 0
+ 50.9u 0 50.91u 33.5n 51.29u 33.5n 51.3u 0
+ 58.9u 0 58.91u 40.2n 59.29u 40.2n 59.3u 0
+ 66.9u 0 66.91u 47.1n 67.29u 47.1n 67.3u 0
+ 74.9u 0 74.91u 53.8n 75.29u 53.8n 75.3u 0
+ 82.9u 0 82.91u 0.0n 83.29u 0.0n 83.3u 0
+ 90.9u 0 90.91u 57.6n 91.29u 57.6n 91.3u 0
+ 98.9u 0 98.91u 114.7n 99.29u 114.7n 99.3u 0
+ 106.9u 0 106.91u 171.2n 107.29u 171.2n 107.3u 0
+ 114.9u 0 114.91u 227.2n 115.29u 227.2n 115.3u 0
+ 122.9u 0 122.91u 283.0n 123.29u 283.0n 123.3u 0
+ 130.9u 0 130.91u 338.9n 131.29u 338.9n 131.3u 0
+ 138.9u 0 138.91u 394.9n 139.29u 394.9n 139.3u 0
+ 146.9u 0 146.91u 451.4n 147.29u 451.4n 147.3u 0)

* pixel and column
Xbench pd force_g1 force_g8 col out_cds g8 out out_ref gain8 vdd vpix 0 pixel_column

.save v(col) v(out_cds) v(out) v(out_ref) v(gain8) v(xbench.xcolumn.xcol.xcmp.inp) v(vdd) i(vdd) v(vpix) i(vpix)

.control
tran 5n 156.2u
wrdata inl.dat v(col) v(out_cds) v(out) v(out_ref) v(gain8) v(xbench.xcolumn.xcol.xcmp.inp) v(vdd) i(vdd) v(vpix) i(vpix)
.endc
.end
