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

RESULTS_TABLE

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

BENCH_TABLE

## Documents

- `doc/design_review.rst`: the review of the plan, with the run that covers each finding.
- `doc/design_notes.rst`: departures from the plan, and each design failure met with its cause and fix.
