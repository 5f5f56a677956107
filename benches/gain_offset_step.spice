Gain offset step testbench

.include analog/column.spice
.include benches/pixel.spice
.include benches/row_driver.spice
.include benches/driven_column.spice
.include benches/forced_column.spice

Vdd vdd 0 {vdd}
Vpix vpix 0 {vpix}

* forced gain, 8 in the first two rows and 1 in the third
* The sink gate is first sampled at 7.0 us, so the first row runs with no sink current and is
* not read.
Vg8 g8_d 0 pwl(0 {vdd} 15.5u {vdd} 15.502u 0)
Vg1 g1_d 0 pwl(0 0 15.5u 0 15.502u {vdd})

* three columns with no signal, one at each end of the reset range and one in the middle
* Each source sits above its reset level by the drop of the sink current in the forced column's
* 5 kOhm, which a first run finds.
.param drop = 0
Rg8_low g8_d g8_low 1k
Rg1_low g1_d g1_low 1k
Xlow vdd vpix 0 g8_low g1_low col_low vref_low out_low forced_column vreset={1.45 + drop}

Rg8_mid g8_d g8_mid 1k
Rg1_mid g1_d g1_mid 1k
Xmid vdd vpix 0 g8_mid g1_mid col_mid vref_mid out_mid forced_column vreset={1.675 + drop}

Rg8_high g8_d g8_high 1k
Rg1_high g1_d g1_high 1k
Xhigh vdd vpix 0 g8_high g1_high col_high vref_high out_high forced_column vreset={1.9 + drop}

.save v(out_low) v(out_mid) v(out_high) v(vref_low) v(vref_mid) v(vref_high)
+ v(col_low) v(col_mid) v(col_high) v(xmid.col_d)

.control
* drop under the sink once its gate is first sampled
tran 2n 7.95u 0 10n
let column_drop = v(xmid.col_d) - v(col_mid)
let drop_found = -1
meas tran drop_found find column_drop at=7.9u
if drop_found < 0
  echo error: the drop under the sink was not read
  quit 1
end
set drop_volts = $&drop_found
alterparam drop = $drop_volts
reset

tran 2n 24u 0 10n

* offsets just before the S/H releases out_cds
* A failed measure keeps the value set here, which the check below refuses.
foreach level low mid high
  let out8_$level = -1
  let out1_$level = -1
  let ref8_$level = -1
  let ref1_$level = -1
  let reset_$level = -1
  meas tran out8_$level find v(out_$level) at=13.59u
  meas tran out1_$level find v(out_$level) at=21.59u
  meas tran ref8_$level find v(vref_$level) at=13.59u
  meas tran ref1_$level find v(vref_$level) at=21.59u
  meas tran reset_$level find v(col_$level) at=10.398u
  if out8_$level < 0 or out1_$level < 0 or ref8_$level < 0 or ref1_$level < 0 or reset_$level < 0
    echo error: an output of column $level was not read
    quit 1
  end
end
if abs(reset_low - 1.45) > 2m or abs(reset_mid - 1.675) > 2m or abs(reset_high - 1.9) > 2m
  echo error: a column does not sit at its reset level
  quit 1
end

* offsets at the column, gain 8 over 8 less gain 1
foreach level low mid high
  let offset_g8_$level = 1000 * (out8_$level - ref8_$level)
  let offset_g1_$level = 1000 * (out1_$level - ref1_$level)
  let mismatch_$level = offset_g8_$level / 8 - offset_g1_$level
end

* refuse implausible offsets
* A railed or dead amplifier gives equal outputs at every level, so its change would read zero.
foreach level low mid high
  if abs(offset_g8_$level) > 50 or abs(offset_g1_$level) > 20
    echo error: the offsets of column $level are implausible
    quit 1
  end
end
let drop_mv = 1000 * $drop_volts
echo "drop_mv = $&drop_mv"
echo "reset_1450_v = $&reset_low"
echo "offset_g8_1450_mv = $&offset_g8_low"
echo "offset_g1_1450_mv = $&offset_g1_low"
echo "offset_mismatch_1450_mv = $&mismatch_low"
echo "reset_1675_v = $&reset_mid"
echo "offset_g8_1675_mv = $&offset_g8_mid"
echo "offset_g1_1675_mv = $&offset_g1_mid"
echo "offset_mismatch_1675_mv = $&mismatch_mid"
echo "reset_1900_v = $&reset_high"
echo "offset_g8_1900_mv = $&offset_g8_high"
echo "offset_g1_1900_mv = $&offset_g1_high"
echo "offset_mismatch_1900_mv = $&mismatch_high"

* spread over the reset range
* The greatest less the least is negative when the greatest lies at the lower reset level.
let greatest = mismatch_low
let greatest_rank = 0
let least = mismatch_low
let least_rank = 0
if mismatch_mid > greatest
  let greatest = mismatch_mid
  let greatest_rank = 1
end
if mismatch_high > greatest
  let greatest = mismatch_high
  let greatest_rank = 2
end
if mismatch_mid < least
  let least = mismatch_mid
  let least_rank = 1
end
if mismatch_high < least
  let least = mismatch_high
  let least_rank = 2
end
let offset_step_change_mv = greatest - least
if greatest_rank < least_rank
  let offset_step_change_mv = least - greatest
end
echo "offset_step_change_mv = $&offset_step_change_mv"
.endc
.end
