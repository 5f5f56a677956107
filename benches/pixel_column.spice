* pixel and column for the readout benches

* The bench pixel on its column line under the driven column. The supplies, the photocharge on pd
* and the gain overrides stay with the bench.
.subckt pixel_column pd force_g1 force_g8 col out_cds g8 out out_ref gain8 vdd vpix vss
+ params: calfirst=0 calrows=0 calstep=0.06 rowstart=0 standby=0 trim=2 bus=1
Xpixel col sel rst tx pd vpix vss pixel
Xline col vss column_line
Xcolumn col force_g8 force_g1 sel rst tx vref out_cds g8 out out_ref gain8 vdd vpix vss
+ driven_column calfirst={calfirst} calrows={calrows} calstep={calstep} rowstart={rowstart}
+ standby={standby} trim={trim} bus={bus}
.ends pixel_column
