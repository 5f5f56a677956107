alder-column datasheet
======================

alder-column is one column of a gain-adaptive readout for automotive CMOS image sensors in SKY130. It
reads a 4T pinned-photodiode pixel through correlated double sampling (CDS) at gain 8 or gain 1,
chosen for each pixel inside the CDS cycle, and hands the chip's ADC a held sample, a reference output
and the gain bit. A calibration engine in SystemVerilog measures each column's offset and gain at both
gains and corrects every sample into a 15-bit word. Figures are referred to the column line, where
full scale is 0.6 V, unless a row says otherwise.

The column contains five hand-written SPICE blocks: a cascoded NMOS column sink, the switched-capacitor
CDS amplifier around a two-stage Miller OTA, a preamplified StrongARM comparator, a sample-and-hold
(S/H) with PMOS source followers, and a beta-multiplier bias with start-up. The OTA and the capacitor
array with its switches are drawn in Magic, and every figure of the CDS amplifier below is simulated
from their extracted layout. The engine is synthesised and routed on sky130hd by the stock OpenROAD
flow. A real-number model of the column, fitted from block simulations, carries the calibration
figures.

Every figure below comes from the CI run of ``make test`` on a clean clone at commit fb3573c
(2026-12-24), which ended ``SIGNOFF PASS`` on the drawn amplifier's configuration and ``SIGNOFF OPEN`` on
the column's, with ``supply_step_vdd`` at tt and one planted fault open, unless its text names another
run. The specification table is generated from that run's values by ``scripts/datasheet_table.py``. The
plots were drawn by ``make plots`` (``scripts/datasheet_plots.py``) on the circuits and benches of commit
29a638f, before the replica gate was sampled, the followers took 17.5 uA and the model took its
parameters from block runs, and have not been redrawn.

Operation
---------

Each 8 us row starts with the reset of the pixel's floating diffusion. The reset level is sampled on
the input capacitor Cin (8 units) while the OTA is held in unity feedback, and the summing node is
frozen when phi_r opens at 2.4 us. The isolation switch phi_s then parks Cin. After the transfer gate
moves the photocharge, the comparator, whose preamplifier was auto-zeroed on the reset level, compares
the column step with a threshold of 63 mV and strobes at 3.9 us. At 4.0 us its bit sets the feedback:
gain 8 keeps only the unit capacitor C in the feedback and shorts 7C onto the summing node, gain 1 keeps
C and 7C. Cin is reconnected at 4.2 us and its charge transferred, so that

   out_cds = vref + G (V_reset - V_signal + Vq)

with G = 8 or 1. Vq is the offset referred to the column, mostly charge injected by the switches that
open after the reset (the OTA's own input offset without mismatch is 17 to 49 uV in the model's OTA
runs), and it is nearly alike at both gains: 1.03 mV at gain 8 and 1.22 mV at gain 1 at tt, from the
model's fit below. The S/H takes out_cds
when phi_sh falls at 5.6 us and latches the gain bit with it. Its held gate drives a PMOS follower. A replica
follower, whose gate samples vped at the same instant through a copy of the held gate's switch onto
copies of its capacitors, gives out_ref, so that a later move of vdd, vsh or vped reaches both outputs
alike, and the ADC converts

   out_ref - out = pedestal + a (out_cds - vref)

with a near 0.80 and a pedestal near 28 mV. The sample stays flat from 5.8 us to 4.2 us of the next row,
which is the window in which the ADC channel converts its columns.

Row timing
~~~~~~~~~~

Times are in microseconds from the start of the row, drawn at 0.2 us a character. Phases come
from the row driver through 1 kOhm with 2 ns edges.

.. code-block:: text

   us      0    1    2    3    4    5    6    7    8
   SEL     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾   0.0 - 8.0
   RST     _‾‾‾‾___________________________________   0.2 - 1.0   (5.0 V)
   phi_s   _‾‾‾‾‾‾‾‾‾‾‾‾________‾‾‾‾‾‾‾‾‾‾‾‾‾______   0.2 - 2.6, 4.2 - 6.9
   phi_r   _‾‾‾‾‾‾‾‾‾‾‾____________________________   0.2 - 2.4
   phi_az  _‾‾‾‾‾‾‾‾‾‾‾____________________________   0.2 - 2.5
   TX      ______________‾‾‾_______________________   2.8 - 3.4   (2.5 V)
   clk     ___________________‾‾‾__________________   3.9 - 4.4
   phi_g   ____________________‾‾‾‾‾‾‾‾‾‾‾‾‾‾______   4.0 - 6.9
   phi_sh  _____________________‾‾‾‾‾‾‾____________   4.2 - 5.6
   phi_shd _____________________‾‾‾‾‾‾‾____________   4.2 - 5.65
   phi_bs  ___________________________________‾‾‾‾_   7.0 - 7.8
   read    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾________‾‾‾‾‾‾‾‾‾‾‾   5.8 to 4.2 of the next row

.. list-table::
   :header-rows: 1
   :widths: 12 18 10 60

   * - Phase
     - High (us)
     - Level
     - Purpose
   * - SEL
     - 0.0 to 8.0
     - vpix
     - pixel row select, held for the whole row
   * - RST
     - 0.2 to 1.0
     - 5.0 V
     - reset of the floating diffusion
   * - phi_s, phi_s_b
     - 0.2 to 2.6, 4.2 to 6.9
     - vpix
     - Cin tracks the reset level, then the charge transfer
   * - phi_r
     - 0.2 to 2.4
     - vdd
     - OTA reset, opened first
   * - phi_az
     - 0.2 to 2.5
     - vdd
     - comparator auto-zero, 7C in the feedback
   * - TX
     - 2.8 to 3.4
     - 2.5 V
     - charge transfer in the pixel
   * - clk
     - 3.9 to 4.4
     - vdd
     - comparator strobe
   * - phi_g
     - 4.0 to 6.9
     - vdd
     - feedback set from the gain bit
   * - phi_sh
     - 4.2 to 5.6
     - vdd
     - follower gate on vsh and replica gate on vped, sample, pedestal and gain bit taken when it falls
   * - phi_shd
     - 4.2 to 5.65
     - vdd
     - C_H far plate on out_cds, then on vhr (break before make inside)
   * - phi_bs
     - 7.0 to 7.8
     - vpix
     - sink gate sampled from the bias
   * - phi_cal, phi_cal_b
     - 0.0 to 8.0
     - vpix
     - calibration rows only, with SEL low; vcal steps by 0 or -60 mV at 2.8 us

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Level and use
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V core supply and ground
   * - vpix
     - supply
     - 3.135 to 3.465 V pixel and column-line supply
   * - col
     - input
     - column line from the pixel array, 0.6 V full scale below the reset level, which the bench pixel
       sets at 1.44 to 1.59 V over the corners (``readout``)
   * - vcal
     - input
     - calibration level near 1.6 V, switched onto col while phi_cal is high
   * - vref
     - input
     - 0.75 V, OTA reference and comparator auto-zero level
   * - vthr
     - input
     - vref - 63 mV, comparator threshold
   * - vhr
     - input
     - 0.75 V, hold level of C_H's far plate, a line that nothing else loads
   * - vsh
     - input
     - vdd - 1.0 V, follower gate level while the S/H tracks
   * - vped
     - input
     - vsh + 28 mV, sampled onto the replica follower gate at phi_sh, sets the pedestal
   * - pd
     - input
     - vdd level, high in standby: the bias core, its start-up and every block current are off, the
       sink and its cascode gates sit at vss and the column line is left to the pixel array
   * - trim1, trim0
     - input
     - vdd level, static bias trim code, about 10% of current a code (code 2, trim1 high and trim0 low,
       is nominal)
   * - phases
     - input
     - as in the row timing table, through 1 kOhm
   * - force_g1, force_g8
     - input
     - vdd level, override of the gain bit in calibration rows
   * - out, out_ref
     - output
     - each driving 1.5 pF of ADC bus through the channel's multiplexer, planned within 0.3 to 1.4 V;
       the ADC converts out_ref - out
   * - gain8
     - output
     - vdd level, gain bit held with the sample
   * - out_cds, g8
     - output
     - CDS amplifier output and the comparator's bit, for test only

Calibration engine
------------------

One engine serves one ADC channel of ``COLUMNS`` columns (16 in the routed flow) at 50 MHz. After
``start`` it drives four passes of 8 rows through ``cal_mode``, ``cal_step``, ``force_g1`` and
``force_g8``: zero at gain 8, 60 mV at gain 8, zero at gain 1 and 60 mV at gain 1. The configuration of
each row is latched beside the gain bit when phi_sh falls and returned with every code, and the engine
labels codes by that configuration alone, so a code may arrive in its own row or in the next.

Per column it stores an offset with 3 fractional bits (the sum of the 8 zero codes) and a gain
coefficient k = ideal step / measured step in Q2.14, with ideal steps of 3276.8 codes at gain 8 and
409.6 codes at gain 1. One sequential divider, shared by all columns, forms k. A measured step outside
0.75 to 1.25 of ideal gives k = 1.0 and sets the column's flag for that gain. In normal rows each code
x is corrected as

   word = (x - offset) k, shifted left 3 bits at gain 1, plus black_level, saturated to 0 to 32767

at one sample a clock, 6 clocks after its code. A gain-8 word of 3276.8 and a gain-1 word of 3276.8
both stand for 60 mV at the column (18.3 uV a word). The black level lifts every word by a pedestal
of your choice, so that a dark column's noise is not clipped at 0: the calibration bench uses 256
words (4.7 mV at the column), more than ten times the dark read noise. The black level is registered
in the product stage, and a change applies from the next word that reaches that stage.

The engine's clock is gated with the library's clock-gate cell (``sky130_fd_sc_hd__dlclkp_2``, 41 of
them): per column the coefficient store and the calibration sums, and for the whole engine the input
register, each pipeline stage (enabled by the valid bit of the stage before), the divider and its
scheduler, and the read port. Only 32 flip-flops (valid bits, state machines and the row outputs)
take every clock edge. ``out_word``, ``out_gain8`` and ``out_column`` hold the last word between
valid words.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Use
   * - clk, rst_n
     - input
     - 50 MHz clock, asynchronous active-low reset
   * - start
     - input
     - request a calibration, ignored while busy
   * - row_start
     - input
     - one-clock pulse at the start of each row; the row outputs change only then
   * - cal_mode, cal_step, force_g1, force_g8
     - output
     - row configuration to the row driver, held for whole rows
   * - busy
     - output
     - high from start until every coefficient is written
   * - adc_valid, adc_code[11:0], adc_gain8
     - input
     - one ADC code with its gain bit
   * - adc_config[3:0]
     - input
     - {cal_mode, cal_step, force_g1, force_g8} latched with the gain bit
   * - adc_column
     - input
     - column of the code
   * - out_valid, out_word[14:0], out_gain8, out_column
     - output
     - corrected word with its gain bit and column
   * - read_column
     - input
     - column of the coefficient read port
   * - read_offset8, read_offset1, read_k8, read_k1, read_flag8, read_flag1
     - output
     - that column's stored coefficients and flags, one clock after read_column
   * - black_level[11:0]
     - input
     - pedestal added to every corrected word, in words, static in use

A column whose codes of a pass are missing when the calibration ends gets k = 1.0 and its flag, and its
offset is cleared if its zero pass was incomplete, so ``busy`` always falls.

Model
-----

``model/column_model.sv`` models the column row by row in real numbers. When phi_sh falls it takes the
column step, decides the gain from its threshold (or the overrides), and returns

   out_ref - out = pedestal + u + c2 u^2 + c3 u^3,  u = a clip(Vos + G step)

with the configuration latched beside the gain bit. The CDS gain at each setting is

   G = Cin / (Cf + Cota) / (1 + 1 / (A0 beta)),  beta = (Cf + Cota) / (Cin + Cf + Cota + Cp)

where Cin, Cf and Cp are the summing node's capacitance to the input plates, to the output and to
every fixed net at that gain, and Cota is the OTA's own coupling from its output onto its inverting
input. At gain 8 the output plate of 7C is shorted onto the summing node, so its wiring to the input
plates' net (21.8 fF in the drawn array) counts in Cin. That coupling is the 0.7% by which the
column's gain-8 gain exceeds the ratio of the array's unit capacitors. ``model/adc_model.sv`` is the
12-bit ADC over 0.6 V.

The ``model`` bench takes every parameter at the run's corner from a run of one block, never from the
whole column:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Block run
   * - Cin, Cf, Cp at each gain
     - AC run at 10 kHz of the extracted array alone, switches held at each gain, summing node on a
       source
   * - A0, Cota, output limits
     - the OTA alone: gain at 1 Hz with its loop closed at DC only, its output onto its held inverting
       input at 10 kHz, and its output at both ends of a 20 mV input
   * - Vos at each gain
     - a zero-input cycle of the CDS amplifier alone at each forced gain, column held at 1.6 V through
       5 kOhm, loaded by the S/H
   * - pedestal, a, c2, c3
     - S/H DC sweep of 11 levels, cubic fit of the held output averaged over the read window
   * - threshold
     - the comparator's trip point from the ``threshold`` bench's deck

Each block deck instantiates the column's devices in the column run's order, so that a mismatch
sample's block runs draw the same mismatch as that sample's whole column. The bench then runs the whole
column with the bench pixel on its line over 9 gain-8 rows from dark to 3 mV under the decision (the
photocurrents are scaled at each corner to the bench pixel's conversion), feeds each row's column
levels to the model in Icarus, and prints ``error_mv``, the largest difference at the output over
every read window.

The parameters and the agreement at each corner, from the ``model`` bench of the CI run (schematic
blocks with the OTA and array extracted):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - largest difference from the transistors (limit 1 mV)
     - 0.036 mV
     - 0.054 mV
     - 0.075 mV
   * - top transfer row, column step
     - 60.11 mV
     - 60.18 mV
     - 60.08 mV
   * - Cin / Cf at gain 8, from the AC run
     - 7.9746
     - 7.9775
     - 7.9716
   * - Cota
     - 0.169 fF
     - 0.170 fF
     - 0.165 fF
   * - A0
     - 69,312
     - 66,130
     - 56,627
   * - G at gain 8
     - 7.9673
     - 7.9709
     - 7.9634
   * - G at gain 1
     - 0.99921
     - 0.99930
     - 0.99909
   * - Vos at gain 8, at out_cds
     - 8.443 mV
     - 7.504 mV
     - 9.224 mV
   * - Vos at gain 1, at out_cds
     - 1.248 mV
     - 1.074 mV
     - 1.409 mV
   * - S/H gain a
     - 0.79697
     - 0.79545
     - 0.79732
   * - pedestal
     - 27.586 mV
     - 27.531 mV
     - 27.603 mV
   * - threshold at the column
     - 63.065 mV
     - 63.060 mV
     - 63.069 mV

The clip limits are taken from the OTA but no gain-8 row reaches them.

Specification
-------------

The table gives every row at each corner, with the least margin to its limit. The view says what was
simulated:

- extracted: the OTA and the capacitor array with its switches from their extracted layout (C only),
  the bias, sink, comparator and S/H from their schematics;
- layout: the same, judged in the drawn block's own configuration;
- schematic: a block bench on schematics alone;
- model: the real-number model with parameters fitted at the corner, compared with or calibrated by
  extracted transistor columns;
- RTL: the engine in Icarus; routed: the engine after the stock OpenROAD flow.

The corners are tt (1.80 V, 27 C, vpix 3.3 V), ss_cold (ss, 1.71 V, -40 C, resistors and capacitors
high, vpix 3.135 V) and ff_hot (ff, 1.89 V, 105 C, resistors and capacitors low, vpix 3.465 V). Noise
rows run at 105 C at every corner. The noise figure is a ``.noise`` estimate with sampled kT/C added,
because ngspice has no periodic noise analysis. Mismatch uses the kit's models with fixed seeds. Stretch
rows are printed and gate nothing.

Every row whose limit is under a millivolt at the output was run at tt at reltol 1e-4 and 1e-5 by
``make tolerance`` at commit 04d5147. The model's error moved by 0.37 of its limit and the gain-8 INL
by 0.24, so the ``model`` and ``inl`` benches run at 1e-5, as ``supply_step``, ``bus_settle`` and the S/H's
supply runs do. Every other such row moved by under 0.02 of its limit and runs at 1e-4. The design
notes give the table.

.. include:: datasheet_rows.rst

The ``calibration`` bench runs 10 mismatched columns at each corner (see Correction across the gain
switch). Over those 30 columns the corrected jump on the model is at most 0.142, 0.109 and 0.169 mV and
on the transistor columns' own reads at most 0.162, 0.128 and 0.199 mV at tt, ss_cold and ff_hot. The
gain coefficients are 1.2541 to 1.2609 at gain 8 and 1.2516 to 1.2603 at gain 1 (the S/H gain near
0.80 sets them near 1.25), and no column is flagged. The decision of the 30 columns lies between 61.66
and 65.27 mV.

Transfer and linearity
~~~~~~~~~~~~~~~~~~~~~~

.. figure:: plots/transfer_inl.png

   Held output against the column step at forced gain 8 and gain 1, with the residual from the fitted
   line (``inl`` bench at tt, OTA and array extracted).

Correction across the gain switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

For each mismatched column the ``calibration`` bench runs that column's block runs (as the ``model``
bench does), then one transient of the whole column on transistors with the bench pixel on its line:
a warm-up row, the four calibration rows through the vcal gate, pixel rows 2.5 mV either side of the
column's own decision at forced gain 8 and at forced gain 1, and a dark row. Each calibration level is
read 8 times and the dark row 64 times, each read with its own seeded Gaussian read noise at the
column, sized from the ``noise`` bench's .noise figure at that corner (110.3, 101.3 and 120.2 uV rms)
and carried to the output by the column's own measured slope. The read noise is small-signal and adds
to the held level, so one transient of each level stands for its reads. The engine's RTL calibrates on
those codes with a black level of 256 words, then corrects:

- that column's own pixel and dark reads. The transistor discontinuity is the difference at the
  decision of straight lines through the corrected reads at each gain, at the column. The dark level
  is the mean of the 64 corrected dark reads less the black level, at the column.
- the model with that column's block-run parameters, swept across its threshold and over dark steps
  of 0.2 to 3 mV. These give the specification's ``discontinuity`` and the ``offset_spread`` (stretch).

A dark level common to every column is what an optical-black clamp removes, so the row
``dark_offset_transistor`` holds the spread over columns and the mean is given here. Over the 10 columns of each corner the
corrected dark level at the column is:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - mean, common to every column
     - 113.1 uV
     - 86.4 uV
     - 17.9 uV
   * - spread, rms over columns (limit 100 uV)
     - 55.7 uV
     - 48.1 uV
     - 63.6 uV
   * - least and greatest column
     - 30.6 to 192.3 uV
     - 5.7 to 164.2 uV
     - -74.7 to 128.2 uV

Most of the spread is the read noise that the calibration freezes into each column's offset: the
offset is the mean of 8 zero rows, so its noise is the read noise over the square root of 8 (39, 36 and
42 uV), and it stays fixed until the next calibration. The mean is
positive because a pixel row's column drifts down between the CDS samples, where the calibration row's
vcal level does not. On the model the corrected offset spread (``offset_spread``, stretch) is 41.0,
47.0 and 54.7 uV.

.. figure:: plots/corrected_switch.png

   Corrected word less the column step, in uV at the column, 4 mV either side of the threshold
   (``calibration`` bench at tt without mismatch, OTA and array extracted). The gain-1 spread is one
   gain-1 code.

Settling
~~~~~~~~

.. figure:: plots/settling.png

   out_cds after Cin reconnects at 4.2 us, and its distance to the final value with the 0.1% band
   (``settle`` bench at ss_cold, -40 C and 105 C, bench pixel on the column, OTA and array extracted).

Supply rejection
~~~~~~~~~~~~~~~~

The held sample rejects a move of vdd after the hold because both follower gates are sampled at
phi_sh. The ``supply_step`` bench steps vdd by 10 mV, with vsh and vped following it, before the
reset sample, between the CDS samples or inside the read window of a gain-8 read near 300 mV, and
compares out_ref - out over the whole read window with the same run without a step (reltol 1e-5, bench
pixel on the column, OTA and array extracted). The largest move is 146.55 uV at tt, 141.4 uV at ss_cold and
46.8 uV at ff_hot, against one LSB (146 uV). The row is open at tt. The worst instant is the step between the
CDS samples, which the CDS amplifier carries into out_cds through the drawn array's and the OTA's
connections to vdd. The S/H passes it as common mode (31 to 54 uV of its own in ``sh_supply_step``).

A 10 mV step on vpix moves the read by 400, 320 and 507 uV at tt, ss_cold and ff_hot. It is set by the
bench pixel: the step between the samples moves the floating diffusion and the column line by about
60 uV, which the gain of 8 and the S/H's 0.80 turn into about 400 uV at tt. A pixel array on its own
supply sets its own figure.

ADC bus
~~~~~~~

The ADC channel converts 16 columns in the 6.4 us read window, about 400 ns a column, through a
multiplexer onto a 1.5 pF bus that holds the previous column's level. The ``bus_settle`` bench switches
out and out_ref at 6.0 us of a row through a transmission gate and 300 Ohm of kit resistor onto buses
precharged to 0.3 V or 1.4 V, for a dark read and a gain-8 read near 300 mV, and reads out_ref - out on
the buses against the same column undisturbed (reltol 1e-5). It comes within 73 uV and stays there
after 184 ns at tt, 264 ns at ss_cold and 132 ns at ff_hot (limit 350 ns). The worst case is the bright
read onto a bus at 0.3 V, where the follower cuts off and its 17.5 uA load slews the bus back up.

Noise
~~~~~

The noise bench holds the column in the configuration of each sampling event (phi_r opening, 7C parked,
the S/H sample) and of the hold, runs ``.noise`` from 10 Hz, and combines the events of each device with
the weighting of the real sampling instants, so that noise common to the reset and signal samples
cancels where it should and adds where it does not. The groups below add in power to the total.

.. figure:: plots/noise_events.png

   Input-referred gain-8 noise by group at 105 C (``noise`` bench at the three corners, OTA and array
   extracted).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Gain-8 noise at the input, 105 C (uV rms)
     - tt
     - ss_cold
     - ff_hot
   * - pixel follower, select device and column line, sampled events
     - 78.3
     - 72.0
     - 85.1
   * - CDS amplifier, sampled events
     - 69.9
     - 63.8
     - 76.5
   * - kT/C on the hold capacitor
     - 12.6
     - 11.8
     - 13.6
   * - S/H followers and bus while held
     - 22.9
     - 21.9
     - 24.3
   * - total (limit 150, stretch 90)
     - 108.2
     - 99.3
     - 117.8
   * - the column's own noise, pixel follower and select device left out
     - 85.3
     - 77.2
     - 93.9

The last line is for users whose pixel differs from the bench pixel: add your pixel's own noise to it
in power. The stretch limit of 90 uV is missed at every corner. The largest single sources at tt are
the pixel follower (60 uV), the sink's degeneration resistor (29 uV), the select device (28 uV), the
resistor in series with 7C (26 uV) and four lvt devices of the extracted OTA (18 uV each), as the
``noise`` bench prints them.

Power, area and start-up
------------------------

The column draws 389.8 uW from both supplies at tt (``readout`` bench, limit 400 uW at tt), 280 uW
at ss_cold and 565 uW at ff_hot. The two S/H followers take 35 uA of it (63 uW at 1.8 V), sized for
the ADC bus. Power
follows the bias resistor, because the constant-gm bias sets every block's current as 1/R. In the
crossing runs of commit 9ed43d8 it moved from 328 to 486 uW at tt as the resistors went from high to low,
and the bias trim brings it back (see Standby and trim).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Area
   * - capacitors of the column (``make area``)
     - 2,965 um2: 2,859 um2 of MIM and 106 um2 of thin-oxide gates
   * - drawn OTA
     - 2,165 um2 (51.3 x 42.2 um), 227 fF of wiring
   * - drawn capacitor array with its switches
     - 9,085 um2, 661 fF of wiring
   * - calibration engine, routed on sky130hd, a column
     - 6,932 um2 of cells (one engine of 16 columns: 12,616 instances with tap cells, 1,865 flip-flops
       and 42 clock gates on a 513 x 513 um die)

The drawn areas come from the ``cds_amp`` configuration's extraction. The engine's figures come from the
``cal_flow`` bench of the CI run, which routed it in 1,936 s on two threads beside the simulations,
with 2.35 ns of setup slack (slow corner) and 0.10 ns of hold slack (fast corner). Its power at tt,
from the switching activity of its own logic bench on the routed netlist over 8 rows of one code every
400 ns, is 14.06 uW a column (224.9 uW for 16 columns), and 15.42 uW a column over a calibration pass
(row ``engine_power_per_column``, limit 36 uW). The clock takes 40% of it, the flip-flops 38% and the
other logic 22%. The same bench on the routed netlist with the kit's functional cell models gives no
failure (row ``logic_bench_gate``).

After the supply ramp, the bias core reaches 1% of its final current in 1.2 to 1.4 us and the sink in
6.9 us, at every corner and for both 1 us and 1 ms ramps (``startup`` row). The sink's gate is sampled
at 7.0 to 7.8 us of every row and the first row runs with the sink off until then, so row 0 is lost and
row 1 is the first valid row. The ``standby`` bench reads it: with rows started as the 1 us supply ramps
from 0 V end, row 1 reads within 2 mV of the steady read at every corner (``cold_start_row``).

Standby and trim
~~~~~~~~~~~~~~~~

With pd high the column draws 0.0043 uA at tt, 0.00024 uA at ss_cold and 1.2 uA at ff_hot from vdd and vpix
together (``standby`` bench, averaged over 10 to 16 us of standby, limit 2 uA). The bench pixel's
leakage on vpix is counted. The row driver and the levels are not. At ff_hot the current is off-state leakage, most of it in
the comparator, the OTA and the S/H by a per-block split of the ``standby`` bench made during design
and not kept. When pd falls at the start of a row, that row is lost as after power-up, and row 1 reads
within 0.4 mV of the steady read at every corner (``wake_row``, 0.37 mV at ss_cold in the CI run).

trim1 and trim0 set the bias current in four steps of about 10%: codes 0 to 3 give 0.82, 0.89, 1.00
and 1.10 of code 2 at every corner. A production test reads the column's idle vdd current at each code
and keeps the code nearest 179.6 uA, the code-2 current at tt. In the crossing runs of commit 9ed43d8
that pick is code 0 at tt with low resistors and capacitors, where the column then draws 396 uW and
settles in 484 ns, and code 3 at ss_cold, where it draws 306 uW and settles in 577 ns. At code 2 the
same low-resistor corner draws 486 uW.

Crossings and mismatch
----------------------

Outside CI, ``make crossings`` ran each block's shortest bench and the whole-column readout at six
corners that the specification's ranges allow beyond the three of CI (commit 9ed43d8, OTA and array
extracted). The readout read every row without error and the comparator every gain bit. Two results
stand unmet there and are listed in the design notes:

- the column power at code 2 reads 410 uW at ss, -40 C with low resistors and capacitors, 502 uW at ss,
  105 C and 1.89 V, and 486 uW at tt with low resistors and capacitors (the limit is set at tt with
  typical resistors, and the trim code a test picks brings the last to 396 uW);
- the S/H's own supply-step figure reads 92.8 uV against 73 uV at ss, -40 C with low resistors and
  capacitors.

The hold flatness now reads 5.5 to 10.4 uV at every crossing. The reset loop keeps 48.2 deg of phase
margin at ss, -40 C with low resistors and capacitors, the least of all runs.

Mismatch runs in CI, with the kit's mismatch models and fixed seeds: 18 whole-column readouts without an
error, 30 gain-8 gains of 7.9573 to 7.9785, a gain decision of 58.97 to 67.79 mV (mean +/- 3 sigma of
30 samples at each corner), and 30 calibrated columns as above. The column's blocks were reordered in
this run (comparator before the S/H, see the design notes), so every mismatch sample draws differently
from the runs before it.

Not covered
-----------

- Noise is a ``.noise`` estimate per sampling event with kT/C added, because ngspice has no periodic
  noise analysis. Transient runs carry no device noise.
- The bias, sink, comparator and S/H are not drawn. They are simulated from their schematics with
  estimated wire loads.
- Columns sharing the reference lines and the ADC bus, and coupling through the substrate, are not
  simulated. The S/H hold reference vhr is assumed quiet.
- The ADC is an ideal 12-bit quantizer in the benches and the model.
- The calibration bench simulates each level of a mismatched column once on transistors and adds each
  read's noise at the held output, sized from ``.noise`` and carried by the column's own slope. Noise
  that is not small-signal, or that differs between rows of a level in other ways, is not simulated.
- The engine's routed layout is checked by the router's DRC and antenna checks and by its logic bench
  on the routed netlist with functional, zero-delay cell models. It has no LVS (the flow's ``make
  lvs`` does not run as installed) and no timing-annotated simulation. Its power comes from that
  zero-delay activity, so glitch power is not counted.
- The crossing corners run outside CI, and two results there stand unmet (see above).
- supply_step_vdd is open at tt (see Supply rejection).
- The cold start of the ``standby`` bench holds the row driver and the levels at their idle levels
  while vdd and vpix ramp, and vsh and vped, which hang under vdd, start near -1 V. A chip whose
  phase logic and level generators ramp with vdd is not simulated.
- The planted fault ``sh_load_narrow`` (S/H loads drawn 2 um wide) is no longer caught by
  ``model_match`` with seven load units, and stands as a listed miss.
