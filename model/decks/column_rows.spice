* calibration, pixel and dark rows of one column

.include analog/column.spice
.include benches/pixel.spice
.include benches/row_driver.spice
.include benches/driven_column.spice
.include benches/pixel_column.spice

* photocurrents of rows 5 to 8, written by the bench
.include column_rows_charges.spice

Vdd vdd 0 {vdd}
Vpix vpix 0 {vpix}

* gain forced to 8 in calibration rows 1 and 2 and pixel rows 5 and 6, to 1 in calibration rows 3
* and 4 and pixel rows 7 and 8, and left to the comparator in the dark row 9
Vfg8 force_g8_d 0 pwl(0 0 8u 0 8.002u {vdd} 24u {vdd} 24.002u 0 40u 0 40.002u {vdd} 56u {vdd}
+ 56.002u 0)
Vfg1 force_g1_d 0 pwl(0 0 24u 0 24.002u {vdd} 40u {vdd} 40.002u 0 56u 0 56.002u {vdd} 72u {vdd}
+ 72.002u 0)
Rfg1 force_g1_d force_g1 1k
Rfg8 force_g8_d force_g8 1k

* photocharge pulled from pd while TX is high, dark in rows 1 to 4 and 9
Iph pd 0 pwl(0 0
+ 42.9u 0 42.91u {q5} 43.09u {q5} 43.1u 0
+ 50.9u 0 50.91u {q6} 51.09u {q6} 51.1u 0
+ 58.9u 0 58.91u {q7} 59.09u {q7} 59.1u 0
+ 66.9u 0 66.91u {q8} 67.09u {q8} 67.1u 0)

* calibration rows 1 to 4 after the warm-up row, vcal 60 mV lower in rows 2 and 4
Xbench pd force_g1 force_g8 col out_cds g8 out out_ref gain8 vdd vpix 0 pixel_column
+ calfirst=1 calrows=4

.save v(col) v(out_cds) v(xbench.vref) v(out) v(out_ref) v(gain8)

.control
tran 5n 84.2u 0 20n
wrdata column_rows.dat v(col) v(out_cds) v(xbench.vref) v(out) v(out_ref) v(gain8)
quit 0
.endc
.end
