# alder-column

alder-column is one column of a gain-adaptive readout for automotive CMOS image sensors, in SKY130. It
reads a 4T pinned-photodiode pixel through correlated double sampling (CDS) at gain 8 or gain 1, chosen
for each pixel inside the CDS cycle, and hands the chip's ADC a held sample, a reference output and the
gain bit. The reset level is sampled on an 8C input capacitor that an isolation switch then parks. The
signal level first reaches a comparator that was auto-zeroed on the reset level, and its bit sets the
feedback to C (gain 8) or 8C (gain 1) before the input capacitor is reconnected and its charge
transferred. Figures are referred to the column line, where full scale is 0.6 V.

```
 vpix 3.3 V                        1.8 V domain
 pixel --col--+--[phi_s TG]--Cin 8C--+--(-) OTA --out_cds--> S/H: C_H, follower gate on vsh --> out
   |          |                      |   C always; 7C on out_cds or parked on the summing node     out_ref (replica on vped)
 column_sink  +--Ca--> preamp --> StrongARM --> SR latch + force_g1/force_g8 --> g8 --> 7C control; S/H bit latch --> gain8
 (gate held,     vref/vthr --Ca--^  (auto-zeroed on the reset level)
  vcal gate)
 bias (beta multiplier, start-up) --> sink gate sample, OTA, preamplifier, S/H followers
```

The whole circuit is hand-written SPICE on the PDK's devices, one block a file in `analog/`. The CDS
amplifier's two cells, the OTA and the capacitor array with its switches, are also drawn in Magic by
`layout/cds_amp.tcl`, and every bench that uses them simulates their extracted layout. A calibration
engine in SystemVerilog (`rtl/`) measures each column's offset and gain at both gains and corrects every
sample into a 15-bit word, and it is taken through the stock OpenROAD flow for sky130hd (`flow/`). A
real-number model of the column (`model/`), with its parameters fitted from block runs at each corner,
is compared with the transistors and carries the calibration of mismatched columns. The datasheet is
`doc/datasheet.rst`.

## Results

Every figure below comes from the CI run of `make test` on a clean clone at commit 5c18a9e
(2026-12-23), in which `signoff run` ended `SIGNOFF PASS` on both configurations. The CI run of
926b0e7, which adds the calibration bench's refusal of a flagged column and 1 kOhm on the OTA deck's
open-loop inputs, printed exactly the same values in both configurations. They are read from
`build/signoff/column/spec/values.csv` and, for the drawn cells, `build/signoff/cds_amp/spec/values.csv`.
The datasheet (`doc/datasheet.rst`) gives every row with its margin. The view column says what was
simulated. "Extracted" means that the OTA and the capacitor array with its switches were simulated from
their extracted layout (C only, Magic), with the bias, sink, comparator and S/H on their schematics.
"Model" means the real-number model with parameters fitted at the corner from runs on that view, and
"RTL" and "routed" the engine in Icarus and after the OpenROAD flow. Signoff's own column table
labels those rows "schematic" because the bench still holds schematic blocks, while the `cds_amp` table
labels its two rows "layout". The noise figure is a `.noise` estimate with sampled kT/C added, at
105 C, integrated from 10 Hz with the weighting of the real sampling instants, because ngspice has no
periodic noise analysis. The stretch noise row (`noise_stretch`, 90 uV) is missed at every corner and gates nothing.

| row | limit | view | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| whole-column reads in error (`readout`) | 0 | extracted | 0 | 0 | 0 |
| the same, each of six mismatch samples (`readout_mismatch`) | 0 | extracted | 0 | 0 | 0 |
| column power, both supplies | 400 uW at tt | extracted | 364 uW | | |
| gain-8 closed-loop gain before correction | 7.84 to 8.16 | extracted | 7.9692 | 7.9710 | 7.9625 |
| the same, ten mismatch samples a corner (`gain8_mismatch`) | 7.84 to 8.16 | extracted | 7.961 to 7.977 over all 30 | | |
| INL, column line to S/H output, gain 8 | 0.15% | extracted | 0.036% | 0.007% | 0.010% |
| INL, column line to S/H output, gain 1 | 0.15% | extracted | 0.006% | 0.010% | 0.006% |
| gain-8 settling of a 0.6 V step to 0.1%, bench pixel on the column | 1000 ns at ss_cold | extracted | | 608 ns (-40 C), 725 ns (105 C) | |
| the same at each corner's own temperature (`settling_every_corner`) | 1000 ns | extracted | 543 ns | 608 ns | 503 ns |
| gain-8 noise, input referred, 105 C | 150 uV (stretch 90 uV) | extracted | 108.2 uV | 99.3 uV | 117.8 uV |
| OTA phase margin, gain-8 transfer | 45 deg | extracted | 102 | 105 | 100 |
| OTA phase margin, gain-1 transfer | 45 deg | extracted | 64 | 67 | 61 |
| OTA phase margin, reset loop | 45 deg | extracted | 58.7 | 56.7 | 57.9 |
| gain decision, mean +/- 3 sigma of 30 mismatch samples | 55 to 72 mV | schematic | 60.3 to 65.7 mV | 60.2 to 65.7 mV | 60.1 to 65.9 mV |
| start-up of bias core and sink, worse of 1 us and 1 ms ramps | 20 us | schematic | 6.9 us | 6.9 us | 6.9 us |
| held output flat over the read window (`hold_flat`) | 73 uV | extracted | 31 uV | 37 uV | 45 uV |
| least held gate in overrange (`held_gate_floor`) | -0.1 V | extracted | -0.029 V | -0.054 V | 0.059 V |
| least comparator input in overrange (`comparator_input_floor`) | -0.1 V | extracted | 0.49 V | 0.56 V | 0.39 V |
| gain-8 offset over 8 less gain-1 offset, change over reset 1.45 to 1.9 V | -0.5 to 0.5 mV | extracted | -4.7 uV | -4.8 uV | -4.8 uV |
| model against the transistors, gain-8 transfer at 9 levels (`model_match`) | 1 mV | model | 0.294 mV | 0.042 mV | 0.180 mV |
| discontinuity at the gain switch after correction, worst of 10 mismatched columns | 1 mV | model | 0.092 mV | 0.087 mV | 0.079 mV |
| corrected offset spread, rms of 10 mismatched columns (stretch) | 100 uV | model | 7.9 uV | 9.2 uV | 9.1 uV |
| self-checking bench failures of the engine (`logic_bench`) | 0 | RTL | 0 | | |
| engine outputs unknown after reset (`logic_reset`) | 0 | RTL | 0 | | |
| worst setup and hold slack, slow and fast corners, 5% derate | 0 ns | routed | 1.84 ns setup, 0.12 ns hold | | |
| detailed-route DRC and antenna violations | 0 | routed | 0 and 0 | | |
| whole-column reads in error at the typical corner alone (`readout_typical`) | 0 | extracted | 0 | | |
| least zero-input ADC code (`adc_window_zero`) | at least 1 | extracted | 243 | 235 | 251 |
| greatest gain-8 ADC code (`adc_window_top`) | at most 4094 | extracted | 2897 | 2888 | 2906 |
| least column voltage over consecutive rows, overrange included (`column_floor`) | at least 0.3 V | extracted | 0.557 V | 0.448 V | 0.630 V |
| S/H output for 605 mV at its input (`sh_full_scale`) | 580 mV | schematic | 513.1 mV | 512.2 mV | 514.0 mV |
| S/H pedestal (`sh_pedestal`) | 15 to 45 mV | schematic | 28.5 mV | 28.2 mV | 28.9 mV |
| least S/H follower source-drain voltage, tracking (`sh_follower_headroom`) | at least 200 mV | schematic | 900 mV | 936 mV | 940 mV |
| the same, holding (`sh_follower_headroom_hold`) | at least 200 mV | schematic | 850 mV | 939 mV | 760 mV |
| hold-node leakage (`sh_leakage`) | 15 pA | schematic | 0.81 pA | 0.64 pA | 2.75 pA |
| gain bit held with its sample, errors (`sh_bit_latch`) | 0 | schematic | 0 | 0 | 0 |
| sink current through the vcal gate in calibration rows (`sink_off_in_calibration`) | 10 nA | schematic | 0.019 nA | 0.012 nA | 0.98 nA |
| vcal gate on-resistance over 0.75 to 1.95 V (`column_switch_resistance`) | 3 kOhm | schematic | 0.46 kOhm | 0.95 kOhm | 0.31 kOhm |
| sink current back within 1% after a calibration row (`sink_recovery`) | 500 ns | schematic | 223 ns | 298 ns | 160 ns |
| gain-bit sequence errors through dark, overrange, recovery and overrides (`comparator_sequence`) | 0 | schematic | 0 | 0 | 0 |
| column disturbance at the strobe (`comparator_kickback`) | 1 mV | schematic | 0.077 mV | 0.068 mV | 0.079 mV |

The drawn cells pass DRC (Magic and the PDK's KLayout deck) and LVS in `signoff run
signoff/cds_amp.toml`, which also holds the gain-8 gain (7.9692, 7.9710 and 7.9625 V/V) and the
settling (608 and 725 ns at ss_cold) as rows of its own (`gain8_drawn`, `settling_drawn`), labelled
as simulated on the layout.

| cell | area | wiring capacitance (extracted) |
|---|---|---|
| `ota` | 2,165 um2 (51.3 x 42.2 um) | 227 fF |
| `cds_array` | 9,085 um2 | 661 fF |

![Drawn cells: the OTA on the left, the capacitor array with its switches on the right](doc/cds_amp_layout.png)

The picture comes from `make layout-png`. Area and wiring capacitance are the `cds_amp` run's figures.
The wiring capacitance includes about 9.8 fF a capacitor unit and 44 fF on the OTA's Miller capacitor
that Magic counts between the top-plate metal and the bottom plate (summed from `signoff extract` of the
cells), as `doc/design_notes.rst` explains.

Five planted faults are caught in the same run:

| fault | slip | caught by |
|---|---|---|
| `sh_attenuator_missing` | the S/H attenuation capacitor left out | `sh_full_scale` (618 mV at every corner) |
| `sh_load_narrow` | the S/H follower loads drawn 2 um wide, so the held output settles into the read window | `model_match` (1.50 mV at ss_cold, 0.61 mV at ff_hot) |
| `cin_unit_on_p7` | one input capacitor unit of the array plan named as a 7C unit | LVS of the drawn array |
| `cal_gain1_shift` | gain-1 results shifted left by 2 bits in place of 3 | `logic_bench` (563 failures) |
| `cal_label_own_config` | calibration codes labelled by the engine's own configuration, not the one returned with them | `logic_bench` (555 failures) |

The configuration also holds rows of the project's own for the review findings (`doc/design_review.rst`).
In the same run the least zero-input ADC code is 235 and the greatest gain-8 code 2906, the column never
falls below 0.45 V, and the S/H maps 605 mV to at most 514 mV over a 28 to 29 mV pedestal. The CI run
took 1,371 s for `make test` on 8 cores, of which the engine's flow took 771 s on two threads (1,455 s
and 817 s in the run of 926b0e7). Outside
CI, the crossing runs (`make crossings` at commit deee233, with the amplifier extracted) read every row
without error, and miss the hold flatness at one crossing and the power limit at two, as the design
notes record. Column power at tt moves from 306 to
454 uW as the resistors go from high to low in those runs, and the CI run's readout prints 263 uW at
ss_cold and 525 uW at ff_hot; the power row is judged at tt only.

## Required tools

The project is signed off by `signoff`, which must be installed (it is on the design machines, with
ngspice 45 and the sky130A PDK under `$PDK_ROOT`). Magic 8.3 draws the layout, with the PDK's
`sky130A.magicrc`. The measurement scripts need Python 3 with NumPy, and the layout picture needs
KLayout's Python module (`$PYTHON_EXE`). The engine and the model run in Icarus Verilog 13, and the
engine's flow needs Yosys with its built-in `read_slang`, OpenROAD and the OpenROAD flow scripts under
`$FLOW_HOME`. The flow's constraints source signoff's own SDC helpers from `/opt/signoff`. The datasheet
plots need matplotlib, which `make plots` installs when it is missing.
Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that
everything that failed is on the pending list, `signoff/pending`, which CI prints.

## Commands

| command | what it does |
|---|---|
| `make test` | what CI runs: the measurement unit tests, the capacitor area, the layout, then `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the CDS amplifier's cells from `layout/cds_amp.tcl` into `build/layout` |
| `make layout-png` | extracts the drawn cells and redraws `doc/cds_amp_layout.png` (`scripts/layout_png.py`, KLayout's Python module) |
| `make readout` | the whole-column readout at the typical corner, printing every row and figure |
| `make area` | capacitor area of the column's netlists, per block (`scripts/cap_area.py`) |
| `make crossings` | each block's shortest bench at six crossing corners, outside CI, summarised in `build/crossings/summary.txt` |
| `make plots` | reruns the `inl`, `settle`, `noise` and `calibration` benches at one corner each and redraws the datasheet plots in `doc/plots` (`scripts/datasheet_plots.py`) |
| `make datasheet-table COMMIT=X RUNS=DIR` | writes the datasheet's specification table, `doc/datasheet_rows.rst`, from the values of a signoff run of commit X (`scripts/datasheet_table.py`) |
| `flow/cal_flow.sh` | the calibration engine through the OpenROAD flow into `build/flow`, printing slack and violations (`flow/README.md`) |
| `benches/cal_logic.sh bench` or `reset` | the engine's self-checking bench or its reset test in Icarus |
| `scripts/bench_times.sh CORNER` | CPU seconds of each bench at one corner, one thread |

## Blocks

| block | file | ports |
|---|---|---|
| column sink | `analog/column_sink.spice` | col vcal phi_cal phi_cal_b phi_bs vbn vbc vpix vss |
| OTA (drawn) | `analog/ota.spice` | inp inn out ib vdd vss |
| CDS capacitor array and switches (drawn) | `analog/cds_array.spice` | col sum out phi_s phi_s_b phi_r phi_az phi_g g8 vdd vss vpix |
| CDS amplifier | `analog/cds_amp.spice` | the OTA and the array joined, included by the column: col vref phi_s phi_s_b phi_r phi_az phi_g g8 out ib vdd vss vpix |
| comparator | `analog/comparator.spice` | col vref vthr phi_az clk force_g1 force_g8 g8 ib vdd vss |
| sample and hold | `analog/sample_hold.spice` | in vhr vsh vped phi_sh phi_shd g8 out out_ref gain8 ib vdd vss |
| bias | `analog/bias.spice` | vbn vbc ib_ota ib_cmp ib_sh vdd vss |
| column | `analog/column.spice` | the five blocks connected, included by the benches |

| part | file | what it is |
|---|---|---|
| calibration engine | `rtl/cal_engine.sv`, `rtl/cal_divider.sv` | synthesisable SystemVerilog, one instance per ADC channel of 16 columns, ports in the datasheet |
| column model | `model/column_model.sv` | real-number model of the column, row by row, with the gain bit and the latched configuration |
| ADC model | `model/adc_model.sv` | 12-bit quantizer over 0.6 V, part of the benches and the model, not of the IP |
| model bench | `model/model_bench.py`, `model/fit.py`, `model/decks/`, `model/model_transfer_tb.sv` | block runs, parameter fits and the model against the transistors |
| calibration bench | `model/calibration_bench.py`, `model/calibration_tb.sv` | calibration rows on a transistor column, the engine's RTL, and the model across the gain switch |
| engine flow | `flow/` | stock OpenROAD flow for sky130hd at slow and fast corners |

Each `ib` port takes 5 uA at typical from the bias block into a diode-connected nfet of the block's own.
The sink carries 15 uA at typical. Its current device's gate is sampled from vbn while phi_bs is high
and held through the rest of the row, so the bias block's noise is frozen through both CDS samples.
The CDS amplifier keeps 7C's output plate on out_cds only while phi_az, or phi_g with g8 low, is high,
and shorts it onto the summing node otherwise, so every charge injected after the reset refers to the
input alike at both gains. The S/H holds C_H's far plate on vhr, a level that nothing else loads.

The column carries 2,899 um2 of capacitors (`make area`): 2,712 um2 of MIM, of which the CDS array
takes 1,600 um2 and the OTA's Miller capacitor 493 um2, and 187 um2 of thin-oxide gates used as
decoupling, sink-gate hold and S/H replica-gate capacitors.

## Row timing

Times in microseconds from the start of an 8 us row. Every edge rises in 2 ns and comes through 1 kOhm
in the benches (`benches/row_driver.spice`).

| phase | high | level | purpose |
|---|---|---|---|
| SEL | 0.0 to 8.0 | vpix | pixel row select |
| RST | 0.2 to 1.0 | 5.0 V | reset of the floating diffusion |
| phi_s | 0.2 to 2.6, 4.2 to 6.9 | vpix | Cin tracks the reset level, then the charge transfer |
| phi_r | 0.2 to 2.4 | vdd | OTA reset |
| phi_az | 0.2 to 2.5 | vdd | comparator auto-zero, 7C in the feedback |
| TX | 2.8 to 3.4 | 2.5 V | charge transfer in the pixel |
| clk | 3.9 to 4.4 | vdd | comparator strobe |
| phi_g | 4.0 to 6.9 | vdd | feedback set from g8 |
| phi_sh | 4.2 to 5.6 | vdd | follower gate on vsh |
| phi_shd | 4.2 to 5.65 | vdd | C_H far plate on out_cds, then on vhr |
| phi_bs | 7.0 to 7.8 | vpix | sink gate sampled from vbn |
| phi_cal | 0.0 to 8.0 | vpix | calibration rows only, with SEL low; vcal steps by 0 or -60 mV at 2.8 us |

The levels are vref 0.75 V, vthr = vref - 63 mV, vhr 0.75 V, vsh = vdd - 1.0 V and vped = vsh + 28 mV.
The ADC converts out_ref - out, which is about 28 mV + 0.80 G (V_reset - V_signal) at gain G plus the
column's own offset. vsh follows vdd so that a railed out_cds in overrange leaves the held gate above
-0.1 V while the S/H loads keep their headroom at 1.71 V. The first row after power-up runs with the sink
off until its gate is first sampled at 7.0 us.

## Benches

Each bench is a plain ngspice deck in `benches/`, run by signoff at the three corners. The readout and
INL benches write their waveforms and a Python script in `benches/` reads them. The bench pixel
(`benches/pixel.spice`) is a 4T pixel of g5v0d10v5 devices on vpix whose photodiode is a charge source,
with a 0.2 pF floating diffusion, driving a 2 pF MIM column line. The chip's ADC is an ideal 12-bit
quantizer of out_ref - out over 0.6 V inside `benches/readout_post.py`.

The readout bench runs a warm-up row, four calibration rows as the calibration engine will drive them
(vcal steps of 0 and 60 mV at forced gain 8 and gain 1), and twelve pixel rows with named column steps
of 0, 20, 50, 61, 65, 90, 150, 300 and 580 mV, an overrange row, a 30 mV row and a dark row. A first
transient of the same pixel and column finds the photocharge of each named step, because the bench
pixel's conversion gain moves with the corner. Each pixel row must read within 2 mV at the output of
the calibration rows' offset and step, scaled to its named step, over the whole read window from 5.8 us
of its row to 4.2 us of the next.

| bench | prints | simulated | CPU at tt |
|---|---|---|---|
| `readout` | errors, power_uw, zero_code_min, top_code_max, col_min_v, reset_level_v, hold_flat_uv, gate_min_v, cmp_in_min_v, fitted offsets and steps | 61.6 us to find the photocharges, then 17 rows, 140.3 us | 84.7 s |
| `inl` | inl_g8_pct, inl_g1_pct | 19 rows at forced gain, 156.2 us | 63.8 s |
| `cds_gain` | gain8, offset_g8_mv, offset_g1_mv | two columns, 24 us | 40.0 s |
| `gain_offset_step` | offset_step_change_mv and the offsets at each reset level | three columns, 7.95 us then 24 us | 93.7 s |
| `settle` | settle_ns, out_step_v, column_kick_mv | 13.6 us twice, at each of three temperatures | 83.2 s |
| `noise` | vn_in_uv, vn_column_uv, vn_amplifier_uv, vn_column_only_uv, the largest devices | AC and `.noise` runs from 10 Hz | 7.0 s |
| `ota_loop` | pm_gain8_deg, pm_gain1_deg, pm_reset_deg | AC runs | 6.1 s |
| `threshold` | decision_mv | 7.25 us a mismatch sample | 13.1 s |
| `bias_startup` | start_us, start_core_us, start_sink_us | 61 us and 1.1 ms | 3.1 s |
| `sample_hold_block` | S/H gain, pedestal, INL, droop, leakage, follower headroom | 76.2 us | 4.0 s |
| `column_sink_block` | sink current, headroom, vcal gate resistance, recovery | 8 us and a DC sweep | 16.1 s |
| `comparator_block` | gain-bit sequence, kickback, decision time | 40 us | 15.9 s |
| `model` (command) | error_mv and the fitted parameters | OTA open loop, S/H sweep of 92 us, comparator staircase, calibration rows of 44.2 us, pixel transfer of 84.2 us, then Icarus | 76 s |
| `calibration` (command) | discontinuity_mv, residual_offset_uv, codes and coefficients | OTA open loop, S/H sweep, comparator staircase and calibration rows a mismatch sample, then Icarus | 41 s a sample |
| `cal_bench` (command) | failures | Icarus, engine and 16 model columns | 1 s |
| `cal_reset` (command) | unknown_outputs | Icarus, engine alone | 0.4 s |
| `cal_flow` (command) | setup_slack_ns, hold_slack_ns, drc_violations, antenna_violations | OpenROAD flow on two threads | 12 min wall, 21 min CPU |

CPU times are from `scripts/bench_times.sh tt` at commit 9d8a1c1 (one thread each, signoff's own
start-up included; `settle` runs three temperatures at tt). The `model` and `calibration` times are
the sums of their ngspice runs as their progress lines in the CI run of 5c18a9e print them, the Icarus
benches' times are those of `benches/cal_logic.sh` alone, and the flow's are from a run of
`flow/cal_flow.sh` with nothing beside it.

## Documents

- `doc/datasheet.rst`: the column and its engine for users, with every row per corner.
- `doc/design_review.rst`: the reviews of the plan and of the first cut, with the run that covers each
  finding.
- `doc/design_notes.rst`: departures from the plan, each design failure met with its cause and fix, and
  the crossing runs.
