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
   |          |                      |   C always; 7C on out_cds or parked on the summing node     out_ref (replica gate sampled from vped)
 column_sink  +--Ca--> preamp --> StrongARM --> SR latch + force_g1/force_g8 --> g8 --> 7C control; S/H bit latch --> gain8
 (gate held,     vref/vthr --Ca--^  (auto-zeroed on the reset level)
  vcal gate)
 bias (beta multiplier, start-up, trim[1:0], standby pd) --> sink gate sample, OTA, preamplifier, S/H followers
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

Every figure below comes from the CI run of `make test` on a clean clone at commit fb3573c
(2026-12-24), in which `signoff run` ended `SIGNOFF PASS` on `signoff/cds_amp.toml` and `SIGNOFF OPEN`
on `signoff/column.toml`: every row but one is met at every corner, and what is open stands in
`signoff/pending` (below). The values are read from `build/signoff/column/spec/values.csv` and, for the
drawn cells, `build/signoff/cds_amp/spec/values.csv`. The datasheet (`doc/datasheet.rst`) gives every
row with its margin. The view column says what was simulated. "Extracted" means that the OTA and the
capacitor array with its switches were simulated from their extracted layout (C only, Magic), with the
bias, sink, comparator and S/H on their schematics. "Model" means the real-number model with parameters
taken at the corner from block runs on that view, and "RTL" and "routed" the engine in Icarus and after the
OpenROAD flow. Signoff's own column table labels those rows "schematic" because the bench still holds
schematic blocks, while the `cds_amp` table labels its two rows "layout". The noise figure is a `.noise`
estimate with sampled kT/C added, at 105 C, integrated from 10 Hz with the weighting of the real
sampling instants, because ngspice has no periodic noise analysis. The stretch noise row
(`noise_stretch`, 90 uV) is missed at every corner and gates nothing.

| row | limit | view | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| whole-column reads in error (`readout`) | 0 | extracted | 0 | 0 | 0 |
| the same, each of six mismatch samples (`readout_mismatch`) | 0 | extracted | 0 in all 18 | | |
| column power, both supplies | 400 uW at tt | extracted | 389.8 uW | | |
| gain-8 closed-loop gain before correction | 7.84 to 8.16 | extracted | 7.9677 | 7.9712 | 7.9632 |
| the same, ten mismatch samples a corner (`gain8_mismatch`) | 7.84 to 8.16 | extracted | 7.957 to 7.978 over all 30 | | |
| INL, column line to S/H output, gain 8 | 0.15% | extracted | 0.0077% | 0.0143% | 0.0055% |
| INL, column line to S/H output, gain 1 | 0.15% | extracted | 0.0098% | 0.0183% | 0.0066% |
| gain-8 settling of a 0.6 V step to 0.1%, bench pixel on the column | 1000 ns at ss_cold | extracted | | 609 ns (-40 C), 714 ns (105 C) | |
| the same at each corner's own temperature (`settling_every_corner`) | 1000 ns | extracted | 541 ns | 609 ns | 455 ns |
| gain-8 noise, input referred, 105 C | 150 uV (stretch 90 uV) | extracted | 110.3 uV | 101.3 uV | 120.2 uV |
| OTA phase margin, gain-8 transfer | 45 deg | extracted | 102 | 105 | 100 |
| OTA phase margin, gain-1 transfer | 45 deg | extracted | 64 | 67 | 61 |
| OTA phase margin, reset loop | 45 deg | extracted | 58.7 | 56.6 | 57.9 |
| gain decision, mean +/- 3 sigma of 30 mismatch samples | 55 to 72 mV | schematic | 59.4 to 67.4 mV | 59.0 to 67.8 mV | 59.5 to 67.4 mV |
| start-up of bias core and sink, worse of 1 us and 1 ms ramps | 20 us | schematic | 6.9 us | 6.9 us | 6.9 us |
| held output flat over the read window (`hold_flat`) | 73 uV | extracted | 5.9 uV | 5.6 uV | 6.7 uV |
| 10 mV vdd step before, between or after the CDS samples, largest move of out_ref - out over the read window (`supply_step_vdd`) | 146 uV | extracted | **146.55 uV** (open) | 141.4 uV | 46.8 uV |
| the S/H alone, 10 mV vdd step while tracking or holding (`sh_supply_step`) | 73 uV | schematic | 31.1 uV | 54.0 uV | 27.4 uV |
| outputs switched onto a 1.5 pF bus at 0.3 or 1.4 V, within 73 uV of the undisturbed read (`bus_settle`) | 350 ns | extracted | 184 ns | 264 ns | 132 ns |
| column current from vdd and vpix in standby (`standby_current`) | 2 uA | extracted | 0.0043 uA | 0.00024 uA | 1.2 uA |
| first row within 2 mV of its steady read after pd falls (`wake_row`) | row 1 | extracted | 1 | 1 | 1 |
| the same after a 1 us supply ramp from 0 V (`cold_start_row`) | row 1 | extracted | 1 | 1 | 1 |
| least held gate in overrange (`held_gate_floor`) | -0.1 V | extracted | -0.026 V | -0.052 V | 0.062 V |
| least comparator input in overrange (`comparator_input_floor`) | -0.1 V | extracted | 0.49 V | 0.56 V | 0.39 V |
| gain-8 offset over 8 less gain-1 offset, change over reset 1.45 to 1.9 V | -0.5 to 0.5 mV | extracted | -4.6 uV | -4.6 uV | -4.9 uV |
| model from block runs against the transistors, gain-8 transfer at 9 levels to 3 mV under the decision (`model_match`) | 1 mV | model | 0.036 mV | 0.054 mV | 0.075 mV |
| discontinuity at the gain switch after correction, model with each mismatched column's block runs and codes, worst of 10 | 1 mV | model | 0.142 mV | 0.109 mV | 0.169 mV |
| the same on each mismatched transistor column's own reads, corrected by the engine's RTL, worst of 10 (`discontinuity_transistor`) | 1 mV | extracted | 0.162 mV | 0.128 mV | 0.199 mV |
| corrected dark level at the column, spread (rms) over 10 mismatched transistor columns (`dark_offset_transistor`) | 100 uV | extracted | 55.7 uV (mean 113.1 uV) | 48.1 uV (mean 86.4 uV) | 63.6 uV (mean 17.9 uV) |
| corrected offset spread on the model, rms of 10 mismatched columns (stretch) | 100 uV | model | 41.0 uV | 47.0 uV | 54.7 uV |
| self-checking bench failures of the engine (`logic_bench`) | 0 | RTL | 0 | | |
| the same bench on the routed netlist, functional cell models (`logic_bench_gate`) | 0 | routed | 0 | | |
| engine power a column at tt, one code every 400 ns (`engine_power_per_column`) | 36 uW | routed | 14.06 uW (15.42 uW in a calibration pass) | | |
| engine outputs unknown after reset (`logic_reset`) | 0 | RTL | 0 | | |
| worst setup and hold slack, slow and fast corners, 5% derate | 0 ns | routed | 2.35 ns setup, 0.10 ns hold | | |
| detailed-route DRC and antenna violations | 0 | routed | 0 and 0 | | |
| whole-column reads in error at the typical corner alone (`readout_typical`) | 0 | extracted | 0 | | |
| least zero-input ADC code (`adc_window_zero`) | at least 1 | extracted | 236 | 229 | 239 |
| greatest gain-8 ADC code (`adc_window_top`) | at most 4094 | extracted | 2880 | 2874 | 2887 |
| least column voltage over consecutive rows, overrange included (`column_floor`) | at least 0.3 V | extracted | 0.557 V | 0.448 V | 0.629 V |
| S/H output for 605 mV at its input (`sh_full_scale`) | 580 mV | schematic | 510.2 mV | 509.7 mV | 510.4 mV |
| S/H pedestal (`sh_pedestal`) | 15 to 45 mV | schematic | 27.5 mV | 27.4 mV | 27.6 mV |
| least S/H follower source-drain voltage, tracking (`sh_follower_headroom`) | at least 200 mV | schematic | 1150 mV | 1118 mV | 1228 mV |
| the same, holding (`sh_follower_headroom_hold`) | at least 200 mV | schematic | 897 mV | 974 mV | 820 mV |
| hold-node leakage (`sh_leakage`) | 15 pA | schematic | 0.79 pA | 0.63 pA | 2.74 pA |
| gain bit held with its sample, errors (`sh_bit_latch`) | 0 | schematic | 0 | 0 | 0 |
| sink current through the vcal gate in calibration rows (`sink_off_in_calibration`) | 10 nA | schematic | 0.019 nA | 0.012 nA | 0.978 nA |
| vcal gate on-resistance over 0.75 to 1.95 V (`column_switch_resistance`) | 3 kOhm | schematic | 0.46 kOhm | 0.95 kOhm | 0.31 kOhm |
| sink current back within 1% after a calibration row (`sink_recovery`) | 500 ns | schematic | 223 ns | 298 ns | 158 ns |
| gain-bit sequence errors through dark, overrange, recovery and overrides (`comparator_sequence`) | 0 | schematic | 0 | 0 | 0 |
| column disturbance at the strobe (`comparator_kickback`) | 1 mV | schematic | 0.077 mV | 0.069 mV | 0.079 mV |

The drawn cells pass DRC (Magic and the PDK's KLayout deck) and LVS in `signoff run
signoff/cds_amp.toml`, which also holds the gain-8 gain (7.9677, 7.9712 and 7.9632 V/V) and the
settling (609 and 714 ns at ss_cold) as rows of its own (`gain8_drawn`, `settling_drawn`), labelled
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

Eight planted faults are run in the same run, and seven are caught:

| fault | slip | caught by |
|---|---|---|
| `sh_attenuator_missing` | the S/H attenuation capacitor left out | `sh_full_scale` |
| `replica_switch_missing` | the replica gate's sampling switch left out, so the replica gate follows vped after the hold | `sh_supply_step` (9.83 mV at ss_cold in the same run) |
| `sh_load_narrow` | the S/H follower loads drawn 2 um wide | not caught: with seven load units `model_match` stays under 0.2 mV, listed as a miss in `signoff/pending` |
| `cin_unit_on_p7` | one input capacitor unit of the array plan named as a 7C unit | LVS of the drawn array |
| `cal_gain1_shift` | gain-1 results shifted left by 2 bits in place of 3 | `logic_bench` |
| `cal_label_own_config` | calibration codes labelled by the engine's own configuration, not the one returned with them | `logic_bench` |
| `cal_store_enable_late` | the coefficient store's clock-gate enable one clock late | `logic_bench` |
| `model_array_gain1_setting` | the model's AC run of the array started in the gain-1 setting | `model_match` |

Open in `signoff/pending`, and printed by CI:

- `supply_step_vdd` at tt: 146.55 uV against 146 uV. A 10 mV vdd step between the CDS samples reaches
  out_cds through the drawn array's and the OTA's connections to vdd, and the S/H passes it on. Three
  attempts and the split by block are recorded in `doc/attempts/supply_step_vdd.rst`.
- the `sh_load_narrow` fault, as above.
- the drawing of the comparator, S/H, sink and bias at the column pitch and the column strip, under
  keys with no colon.

The supply, bus and standby figures of the same run: a 10 mV vdd step moves out_ref - out by at most
146.55, 141.4 and 46.8 uV at tt, ss_cold and ff_hot over the read window, and a 10 mV vpix step by
400, 320 and 507 uV, which the bench pixel sets (no limit). Switched onto a 1.5 pF bus at 0.3 or
1.4 V, out_ref - out is within 73 uV of its undisturbed read after 184, 264 and 132 ns. In standby
the column draws 0.0043, 0.00024 and 1.2 uA, and the second row after pd falls, or after a 1 us supply
ramp from 0 V, reads within 2 mV of the steady read at every corner. The bias trim steps the current by
0.82, 0.89, 1.00 and 1.10 of code 2. It is shown in `make crossings` and not in CI, because two more CI
corners would not fit CI's CPU budget: at tt with low resistors a test picks code 0 (396 uW, 484 ns
settling) and at ss_cold code 3 (306 uW, 577 ns), as the design notes give (run of 9ed43d8).

The tolerance study (`make tolerance`, at commit 04d5147, tt) ran every row under a millivolt at the
output at reltol 1e-4 and 1e-5. `model_match` moved by 0.37 of its limit and the gain-8 INL by 0.24, so
the model and `inl` run at 1e-5, as `supply_step`, `bus_settle` and the S/H's supply runs do. Every other
row moved by under 0.02 of its limit. A second study on the tree of commit f70cc22 found the model
still needing 1e-5 and the transistor calibration rows moving by about a hundredth of their limits at
1e-4, where the calibration bench runs. The tables are in `doc/design_notes.rst`.

The final CI run, of `.ci/run` on a clean clone at commit 8185925 (the same circuits, benches and
figures as fb3573c, with the datasheet-table script and its tests changed), exited 0 after 44 minutes
of wall time on this 8-core machine and 197 CPU-minutes (`/usr/bin/time -v`), over the budget of 180.
The engine's flow alone took 30 minutes of wall time on two threads (about 60 CPU-minutes, against 21
before clock gating, because of the gated engine's detailed route), and the calibration bench's
transistor rows added about 10 CPU-minutes. A 2-core machine needs about 100 minutes. The budget is
listed as open in `signoff/pending` (`ci_cpu_budget`). The run before it, at fb3573c, took 47
minutes and 184 CPU-minutes while a second flow shared the machine for its first 20 minutes. Commit
d361a90, which makes the calibration bench fail when corrected words do not follow the column, was not
run through the whole of CI: its unit tests pass, and `signoff sim signoff/column.toml calibration
--corner tt` gave the same four rows as the CI run.
Outside CI, the crossing runs (`make crossings` at commit 9ed43d8,
OTA and array extracted) read every row without error. They miss the power limit at three crossings
at code 2 and the S/H's own supply step at one, as the design notes record. Column power at tt moves from
328 to 486 uW as the resistors go from high to low at code 2. The CI run's readout prints 280 uW at
ss_cold and 565 uW at ff_hot, and the power row is judged at tt only.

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
| `make crossings` | each block's shortest bench at six crossing corners, and the bias trim pick at tt with low resistors and at ss_cold, outside CI, summarised in `build/crossings/summary.txt` |
| `make tolerance` | the tolerance study: every row under a millivolt at the output at reltol 1e-4 and 1e-5 at tt, outside CI, table in `build/tolerance/table.rst` (`scripts/tolerance.py`) |
| `make plots` | reruns the `inl`, `settle`, `noise` and `calibration` benches at one corner each and redraws the datasheet plots in `doc/plots` (`scripts/datasheet_plots.py`) |
| `make datasheet-table COMMIT=X RUNS=DIR` | writes the datasheet's specification table, `doc/datasheet_rows.rst`, from the values of a signoff run of commit X (`scripts/datasheet_table.py`) |
| `flow/cal_flow.sh` | the calibration engine through the OpenROAD flow into `build/flow`, then its logic bench on the routed netlist and its power at tt from that bench's activity, printing slack, violations, gate-level failures, power and area (`flow/README.md`) |
| `benches/cal_logic.sh bench` or `reset` | the engine's self-checking bench or its reset test in Icarus |
| `scripts/bench_times.sh CORNER` | CPU seconds of each bench at one corner, one thread |

## Blocks

| block | file | ports |
|---|---|---|
| column sink | `analog/column_sink.spice` | col vcal phi_cal phi_cal_b phi_bs pd vbn vbc vpix vss |
| OTA (drawn) | `analog/ota.spice` | inp inn out ib vdd vss |
| CDS capacitor array and switches (drawn) | `analog/cds_array.spice` | col sum out phi_s phi_s_b phi_r phi_az phi_g g8 vdd vss vpix |
| CDS amplifier | `analog/cds_amp.spice` | the OTA and the array joined, included by the column: col vref phi_s phi_s_b phi_r phi_az phi_g g8 out ib vdd vss vpix |
| comparator | `analog/comparator.spice` | col vref vthr phi_az clk force_g1 force_g8 g8 ib vdd vss |
| sample and hold | `analog/sample_hold.spice` | in vhr vsh vped phi_sh phi_shd g8 out out_ref gain8 ib vdd vss |
| bias | `analog/bias.spice` | vbn vbc ib_ota ib_cmp ib_sh pd trim1 trim0 vdd vss |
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
input alike at both gains. The S/H holds C_H's far plate on vhr, a level that nothing else loads, and
samples vped onto the replica follower's gate at the same instant through copies of the held gate's
switch, capacitors and far plate. Each follower carries 17.5 uA for the ADC bus. With pd high the bias
core, its start-up and every block current are off and the sink's gates sit at vss. trim1 and trim0
switch two segments of the bias resistor and step every current by about 10% a code (code 2 nominal).

The column carries 2,965 um2 of capacitors (`make area`): 2,859 um2 of MIM, of which the CDS array
takes 1,600 um2, the OTA's Miller capacitor 493 um2 and the S/H's two matched pairs 510 um2, and 106 um2
of thin-oxide gates used as decoupling and sink-gate hold capacitors.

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
| phi_sh | 4.2 to 5.6 | vdd | follower gate on vsh, replica gate on vped |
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
| `readout` | errors, power_uw, zero_code_min, top_code_max, col_min_v, reset_level_v, hold_flat_uv, gate_min_v, cmp_in_min_v, fitted offsets and steps | 61.6 us to find the photocharges, then 17 rows, 140.3 us | 75.9 s * |
| `inl` | inl_g8_pct, inl_g1_pct, inl_g8_top_mv, inl_g1_top_mv | a 3-row fit of the photocharges to each gain's top, then 19 rows at forced gain, 156.2 us, at reltol 1e-5 | 154.9 s * |
| `cds_gain` | gain8 | one column, 21.6 us | 15.7 s * |
| `gain_offset_step` | offset_step_change_mv and the offsets at each reset level | three columns, 7.95 us then 24 us | 66.6 s * |
| `settle` | settle_ns, out_step_v, column_kick_mv | 13.6 us twice, at each of three temperatures | 118.7 s * |
| `noise` | vn_in_uv, vn_column_uv, vn_amplifier_uv, vn_column_only_uv, the largest devices | AC and `.noise` runs from 10 Hz | 7.0 s |
| `ota_loop` | pm_gain8_deg, pm_gain1_deg, pm_reset_deg | AC runs | 6.1 s |
| `threshold` | decision_mv | 7.25 us a mismatch sample | 12.4 s * |
| `bias_startup` | start_us, start_core_us, start_sink_us | 61 us and 1.1 ms | 3.1 s |
| `sample_hold_block` | S/H gain, pedestal, INL, droop, leakage, follower headroom, supply_step_uv | 76.2 us, then three runs of 20.2 us for the supply steps at reltol 1e-5 | 13.0 s * |
| `column_sink_block` | sink current, headroom, vcal gate resistance, recovery | 8 us and a DC sweep | 16.1 s |
| `comparator_block` | gain-bit sequence, kickback, decision time | 40 us | 15.9 s |
| `supply_step` | vdd_step_uv, vpix_step_uv | seven runs of 20.2 us at reltol 1e-5 and a 1 ns step: no step, then 10 mV on vdd or vpix at three instants | 269.1 s * |
| `bus_settle` | settle_ns | six runs of 20.2 us at reltol 1e-5 and a 1 ns step: dark and bright reads, each undisturbed and onto buses at 0.3 and 1.4 V | 236.7 s * |
| `standby` | standby_ua, wake_row, cold_start_row | 16 us of standby then four rows, and a cold start of three rows | 43.4 s * |
| `model` (command) | error_mv and the block-run parameters | OTA and array AC and DC runs, S/H sweep of 92 us, comparator staircase, CDS zero-input cycles of 24.2 us, pixel transfer of 84.2 us, at reltol 1e-5, then Icarus | 90 s |
| `calibration` (command) | discontinuity_mv, residual_offset_uv, discontinuity_transistor_mv, dark_offset_transistor_uv, codes and coefficients | the same block runs at reltol 1e-4, then 84.2 us of calibration, pixel and dark rows of the same column, then Icarus | 58 s a sample |
| `cal_bench` (command) | failures | Icarus, engine and 16 model columns | 1 s |
| `cal_reset` (command) | unknown_outputs | Icarus, engine alone | 0.4 s |
| `cal_flow` (command) | setup_slack_ns, hold_slack_ns, drc_violations, antenna_violations, gate_bench_failures, engine_power_per_column_uw, engine_calibration_power_per_column_uw, engine_area_per_column_um2 | OpenROAD flow on two threads, the logic bench on the routed netlist in Icarus, two OpenROAD power sessions | 28 min wall, 51 CPU-min |

CPU times marked * are from single `signoff sim` runs at tt at commits 9ed43d8 and 4c035dd, one thread
each, while other runs shared the machine, so they run high. The others are from `scripts/bench_times.sh
tt` at commit 9d8a1c1 (one thread each, signoff's own start-up included; `settle` runs three
temperatures at tt). The `model` and `calibration` times are the CPU seconds that `make tolerance`
printed for them at reltol 1e-5 and 1e-4 on the nominal column at tt (tree of commit f70cc22), the Icarus
benches' times are those of `benches/cal_logic.sh` alone, and the flow's are from a run of
`flow/cal_flow.sh` with nothing beside it.

## Documents

- `doc/datasheet.rst`: the column and its engine for users, with every row per corner.
- `doc/design_review.rst`: the reviews of the plan and of the first cut, with the run that covers each
  finding.
- `doc/design_notes.rst`: departures from the plan, each design failure met with its cause and fix, and
  the crossing runs.
