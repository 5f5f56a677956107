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
 (vcal gate)     vref/vthr --Ca--^  (auto-zeroed on the reset level)
 bias (beta multiplier, start-up) --> sink gates, OTA, preamplifier, S/H followers
```

The whole circuit is hand-written SPICE on the PDK's devices, one block a file in `analog/`. The
calibration engine, the real-number model, the drawn CDS amplifier and the datasheet are not built yet
and are listed in `signoff/pending`.

## Results

Every figure below comes from the schematic (no layout is drawn yet), in the CI run of
`signoff run signoff/column.toml` at commit 8d77fca (2026-12-22), read from its
`build/signoff/column/spec/values.csv`. The noise figure is a `.noise` estimate with sampled kT/C
added, at 105 C, because ngspice has no periodic noise analysis.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| whole-column reads in error (`readout`) | 0 | 0 | 0 | 0 |
| column power, both supplies | 400 uW at tt | 351 uW | | |
| gain-8 closed-loop gain before correction | 7.84 to 8.16 | 7.9986 | 7.9981 | 7.9982 |
| INL, column line to S/H output, gain 8 | 0.15% | 0.028% | 0.029% | 0.046% |
| INL, column line to S/H output, gain 1 | 0.15% | 0.005% | 0.018% | 0.050% |
| gain-8 settling of a 0.6 V step to 0.1% | 1000 ns at ss_cold | | 355 ns (-40 C), 372 ns (105 C) | |
| gain-8 noise, input referred, 105 C | 150 uV (stretch 90 uV) | 117.2 uV | 102.1 uV | 134.6 uV |
| OTA phase margin, gain-8 transfer | 45 deg | 101 | 104 | 98 |
| OTA phase margin, gain-1 transfer | 45 deg | 67 | 71 | 64 |
| OTA phase margin, reset loop | 45 deg | 60.5 | 59.8 | 59.6 |
| gain decision, mean +/- 3 sigma of 30 mismatch samples | 55 to 72 mV | 61.7 to 64.7 mV | 61.5 to 64.7 mV | 61.7 to 64.8 mV |
| bias start-up, worse of 1 us and 1 ms ramps | 20 us | 1.25 us | 1.44 us | 0.99 us |

The stretch noise row (90 uV) is missed at every corner. The model, calibration and logic rows are not measured yet and stand
in `signoff/pending`, with the drawn CDS amplifier on which the gain and settling rows must finally be
shown.

The configuration also holds rows of the project's own for the review findings (`doc/design_review.rst`).
In the same run the least zero-input ADC code is 295 and the greatest gain-8 code 3241, the column never
falls below 0.56 V, and the gain-8 offset over 8 and the gain-1 offset differ by 0.10 to 0.21 mV at the
column.

## Required tools

The project is signed off by `signoff`, which must be installed (it is on the design machines, with
ngspice 45 and the sky130A PDK under `$PDK_ROOT`). The measurement scripts need Python 3 with NumPy.
Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that
everything that failed is on the pending list, `signoff/pending`, which CI prints.

## Commands

| command | what it does |
|---|---|
| `make readout` | the whole-column readout over twelve rows at the typical corner, printing its figures |
| `make test` | what CI runs: the measurement unit tests, then `signoff run` on every configuration in `signoff/` |
| `scripts/bench_times.sh CORNER` | CPU seconds of each bench at one corner, one thread |

## Blocks

| block | file | ports |
|---|---|---|
| column sink | `analog/column_sink.spice` | col vcal phi_cal phi_cal_b vbn vbc vpix vss |
| OTA | `analog/ota.spice` | inp inn out ib vdd vss |
| CDS amplifier | `analog/cds_amp.spice` | col vref phi_s phi_s_b phi_r phi_az phi_g g8 out ib vdd vss vpix |
| comparator | `analog/comparator.spice` | col vref vthr phi_az clk force_g1 force_g8 g8 ib vdd vss |
| sample and hold | `analog/sample_hold.spice` | in vref vsh vped phi_sh phi_shd g8 out out_ref gain8 ib vdd vss |
| bias | `analog/bias.spice` | vbn vbc ib_ota ib_cmp ib_sh vdd vss |
| column | `analog/column.spice` | the five blocks connected, included by the benches |

Each `ib` port takes 5 uA at typical from the bias block into a diode-connected nfet of the block's own.
The CDS amplifier keeps 7C's output plate on out_cds only while phi_az, or phi_g with g8 low, is high,
and shorts it onto the summing node otherwise, so every charge injected after the reset refers to the
input alike at both gains.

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
| TX | 2.8 to 3.4 | vpix | charge transfer in the pixel |
| clk | 3.9 to 4.4 | vdd | comparator strobe |
| phi_g | 4.0 to 6.9 | vdd | feedback set from g8 |
| phi_sh | 4.2 to 5.6 | vdd | follower gate on vsh |
| phi_shd | 4.2 to 5.65 | vdd | C_H far plate on out_cds, then on vref |
| phi_cal | 0.0 to 8.0 | vpix | calibration rows only, with SEL low |

The levels are vref 0.75 V, vthr = vref - 63 mV, vsh 0.65 V and vped = vsh + 28 mV. The ADC converts
out_ref - out, which is 28 mV + 0.87 G (V_reset - V_signal) at gain G.

## Benches

Each bench is a plain ngspice deck in `benches/`, run by signoff at the three corners. The readout and
INL benches write their waveforms and a Python script in `benches/` reads them. The bench pixel
(`benches/pixel.spice`) is a 4T pixel of g5v0d10v5 devices on vpix whose photodiode is a charge source,
driving a 2 pF MIM column line. The chip's ADC is an ideal 12-bit quantizer of out_ref - out over 0.6 V
inside `benches/readout_post.py`.

| bench | prints | simulated | CPU at tt |
|---|---|---|---|
| `readout` | errors, power_uw, zero_code_min, top_code_max, col_min_v, cmp_in_min_v, reset_level_v | 12 rows, 100.2 us | 36.5 s (0.36 s/us) |
| `inl` | inl_g8_pct, inl_g1_pct | 19 rows at forced gain, 156.2 us | 57.2 s (0.37 s/us) |
| `cds_gain` | gain8, offset_g8_mv, offset_g1_mv, offset_mismatch_input_mv | two columns, 16 us | 23.5 s (1.5 s/us) |
| `settle` | settle_ns | 8 us at each of two temperatures | 17.8 s (1.1 s/us) |
| `noise` | vn_in_uv and one figure per sampling event | AC and `.noise` runs | 5.5 s |
| `ota_loop` | pm_gain8_deg, pm_gain1_deg, pm_reset_deg | AC runs | 5.9 s |
| `threshold` | decision_mv | 7.25 us a mismatch sample | 9.2 s (1.3 s/us) |
| `bias_startup` | start_us | 61 us and 1.1 ms | 2.0 s |
| `sample_hold_block` | S/H gain, pedestal, INL, droop, leakage, follower headroom | 76.2 us | 4.2 s (0.06 s/us) |
| `column_sink_block` | sink current, headroom, vcal gate resistance, recovery | 8 us and a DC sweep | 5.0 s |
| `comparator_block` | gain-bit sequence, kickback, decision time | 40 us | 14.3 s (0.36 s/us) |

CPU times are from `scripts/bench_times.sh tt` on the design as of commit 0c7e162 (one thread each,
signoff's own start-up included). Later commits changed the bench pixel and the S/H sampling point of
`cds_gain`, and the times were not measured again after them.
The whole CI run, `.ci/run` on a clean clone, took 168 s of wall time and 21 CPU-minutes on 8 cores,
most of it the 90 mismatch samples of `threshold`.

## Documents

- `doc/design_review.rst`: the review of the plan, with the run that covers each finding.
- `doc/design_notes.rst`: departures from the plan, and each design failure met with its cause and fix.
