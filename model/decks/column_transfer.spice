* whole-column gain-8 transfer with the bench pixel

.include analog/column.spice
.include benches/pixel.spice
.include benches/row_driver.spice
.include benches/driven_column.spice
.include benches/pixel_column.spice

Vdd vdd 0 {vdd}
Vpix vpix 0 {vpix}

* comparator decides, no override
Vfg8 force_g8_d 0 0
Rfg8 force_g8_d force_g8 1k
Vfg1 force_g1_d 0 0
Rfg1 force_g1_d force_g1 1k

* photocharge of rows 1 to 9, pulled from pd while TX is high
* The largest gives about 47 mV on the column at tt and stays under the decision at every corner.
Iph pd 0 pwl(0 0
+ 10.9u 0 10.91u 0n 11.09u 0n 11.1u 0
+ 18.9u 0 18.91u 9n 19.09u 9n 19.1u 0
+ 26.9u 0 26.91u 18n 27.09u 18n 27.1u 0
+ 34.9u 0 34.91u 27n 35.09u 27n 35.1u 0
+ 42.9u 0 42.91u 36n 43.09u 36n 43.1u 0
+ 50.9u 0 50.91u 45n 51.09u 45n 51.1u 0
+ 58.9u 0 58.91u 54n 59.09u 54n 59.1u 0
+ 66.9u 0 66.91u 63n 67.09u 63n 67.1u 0
+ 74.9u 0 74.91u 72n 75.09u 72n 75.1u 0)

Xbench pd force_g1 force_g8 col out_cds g8 out out_ref gain8 vdd vpix 0 pixel_column

.save v(col) v(out) v(out_ref) v(gain8)

.control
tran 5n 84.2u 0 20n
wrdata column_transfer.dat v(col) v(out) v(out_ref) v(gain8)
quit 0
.endc
.end
