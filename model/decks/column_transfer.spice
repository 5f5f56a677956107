* whole-column gain-8 transfer with the bench pixel

.include analog/column.spice
.include benches/pixel.spice
.include benches/row_driver.spice
.include benches/driven_column.spice
.include benches/pixel_column.spice

* photocurrents of rows 1 to 9, written by the bench
.include transfer_charges.spice

Vdd vdd 0 {vdd}
Vpix vpix 0 {vpix}

* comparator decides, no override
Vfg8 force_g8_d 0 0
Rfg8 force_g8_d force_g8 1k
Vfg1 force_g1_d 0 0
Rfg1 force_g1_d force_g1 1k

* photocharge of rows 1 to 9, pulled from pd while TX is high
Iph pd 0 pwl(0 0
+ 10.9u 0 10.91u {q1} 11.09u {q1} 11.1u 0
+ 18.9u 0 18.91u {q2} 19.09u {q2} 19.1u 0
+ 26.9u 0 26.91u {q3} 27.09u {q3} 27.1u 0
+ 34.9u 0 34.91u {q4} 35.09u {q4} 35.1u 0
+ 42.9u 0 42.91u {q5} 43.09u {q5} 43.1u 0
+ 50.9u 0 50.91u {q6} 51.09u {q6} 51.1u 0
+ 58.9u 0 58.91u {q7} 59.09u {q7} 59.1u 0
+ 66.9u 0 66.91u {q8} 67.09u {q8} 67.1u 0
+ 74.9u 0 74.91u {q9} 75.09u {q9} 75.1u 0)

Xbench pd force_g1 force_g8 col out_cds g8 out out_ref gain8 vdd vpix 0 pixel_column

.save v(col) v(out) v(out_ref) v(gain8)

.control
tran 5n 84.2u 0 20n
wrdata column_transfer.dat v(col) v(out) v(out_ref) v(gain8)
quit 0
.endc
.end
