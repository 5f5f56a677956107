* calibration rows of one column, pixel on the column

.include analog/column.spice
.include benches/pixel.spice
.include benches/row_driver.spice
.include benches/driven_column.spice
.include benches/pixel_column.spice

Vdd vdd 0 {vdd}
Vpix vpix 0 {vpix}

* gain forced to 8 in calibration rows 1 and 2 and to 1 in rows 3 and 4
Vfg8 force_g8_d 0 pwl(0 0 8u 0 8.002u {vdd} 24u {vdd} 24.002u 0)
Vfg1 force_g1_d 0 pwl(0 0 24u 0 24.002u {vdd} 40u {vdd} 40.002u 0)
Rfg1 force_g1_d force_g1 1k
Rfg8 force_g8_d force_g8 1k

* dark pixel, calibration rows 1 to 4 after the warm-up row, vcal 60 mV lower in rows 2 and 4
Iph pd 0 0
Xbench pd force_g1 force_g8 col out_cds g8 out out_ref gain8 vdd vpix 0 pixel_column
+ calfirst=1 calrows=4

.save v(col) v(out_cds) v(xbench.vref) v(out) v(out_ref) v(gain8)

.control
tran 5n 44.2u 0 20n
wrdata calibration_rows.dat v(col) v(out_cds) v(xbench.vref) v(out) v(out_ref) v(gain8)
quit 0
.endc
.end
