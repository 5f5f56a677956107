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
* The bench pixel converts near 0.6 mV per nA of photocurrent over the 0.18 us pulse at tt.
Iph pd 0 pwl(0 0
+ 2.9u 0 2.91u 0.0n 3.09u 0.0n 3.1u 0
+ 10.9u 0 10.91u 0.0n 11.09u 0.0n 11.1u 0
+ 18.9u 0 18.91u 15.0n 19.09u 15.0n 19.1u 0
+ 26.9u 0 26.91u 27.4n 27.09u 27.4n 27.1u 0
+ 34.9u 0 34.91u 41.8n 35.09u 41.8n 35.1u 0
+ 42.9u 0 42.91u 56.4n 43.09u 56.4n 43.1u 0
+ 50.9u 0 50.91u 70.7n 51.09u 70.7n 51.1u 0
+ 58.9u 0 58.91u 84.9n 59.09u 84.9n 59.1u 0
+ 66.9u 0 66.91u 99.4n 67.09u 99.4n 67.1u 0
+ 74.9u 0 74.91u 113.6n 75.09u 113.6n 75.1u 0
+ 82.9u 0 82.91u 0.0n 83.09u 0.0n 83.1u 0
+ 90.9u 0 90.91u 121.6n 91.09u 121.6n 91.1u 0
+ 98.9u 0 98.91u 242.1n 99.09u 242.1n 99.1u 0
+ 106.9u 0 106.91u 361.4n 107.09u 361.4n 107.1u 0
+ 114.9u 0 114.91u 479.6n 115.09u 479.6n 115.1u 0
+ 122.9u 0 122.91u 597.4n 123.09u 597.4n 123.1u 0
+ 130.9u 0 130.91u 715.5n 131.09u 715.5n 131.1u 0
+ 138.9u 0 138.91u 833.7n 139.09u 833.7n 139.1u 0
+ 146.9u 0 146.91u 953.0n 147.09u 953.0n 147.1u 0)

* pixel and column
Xbench pd force_g1 force_g8 col out_cds g8 out out_ref gain8 vdd vpix 0 pixel_column

.save v(col) v(out_cds) v(out) v(out_ref) v(gain8) v(xbench.xcolumn.xcol.xcmp.inp) v(vdd) i(vdd) v(vpix) i(vpix)

.control
tran 5n 156.2u
wrdata inl.dat v(col) v(out_cds) v(out) v(out_ref) v(gain8) v(xbench.xcolumn.xcol.xcmp.inp) v(vdd) i(vdd) v(vpix) i(vpix)
.endc
.end
