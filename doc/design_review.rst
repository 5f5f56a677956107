Design review
=============

The plan of the column was reviewed before design work by readers who had no part in it and who worked
concrete cases through it. Each finding below has the case that failed, its severity, the fix that the
design now carries, and the run that shows the fix holding. Rows are those of ``signoff/column.toml``
and figures come from the CI run of ``signoff run signoff/column.toml`` at commit 5c18a9e, worst
over the three corners, with the OTA and the capacitor array simulated from their extracted layout and
the other blocks from their schematics. Every finding of the first three reviews has a run. The last
review's figures come from the CI run at commit fb3573c. Every finding of it has a run, and the row of
V3 at tt is still open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 32 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A follower gate that tracks out_cds (0.72 to 1.40 V) needs its source up to 2.1 V, so the follower is
       cut off over most of the range and its channel charge leaves the hold node when it turns on.
     - serious
     - The follower gate is held at vsh while the far plate of C_H tracks out_cds. The vsh switch opens
       first and the far plate then moves to vref, so the sample is inverted and the follower always conducts.
     - rows ``inl_gain8`` and ``inl_gain1`` (0.036% worst); rows ``sh_follower_headroom`` and
       ``sh_follower_headroom_hold`` (900 and 760 mV least)
   * - R2
     - Parking 7C on vref after a reset across the OTA multiplies the OTA offset by 8 at gain 8 (40 mV for a
       5 mV offset) and stops the cancellation of 1/f noise.
     - serious
     - 7C is shorted onto the summing node when it leaves the feedback, so no charge moves and the output
       offset is the OTA offset at both gains.
     - ``gain_offset_step`` prints the output offset at both gains at three reset levels (8.2 and 1.3 mV
       at tt in the CI run of 7b8a54f); ``noise`` weights each sampling event
   * - R3
     - Zero signal sat at the bottom of the ADC window, and V_SG moved the window by 0.47 V over corners, so a
       column with a negative offset read code 0.
     - serious
     - A replica follower on vped is converted against the main one, which cancels V_SG and adds a
       pedestal. The threshold is centred at 63.0 mV.
     - rows ``adc_window_zero`` and ``adc_window_top`` (codes 235 and 2906)
   * - R4
     - Samples reach the calibration engine one row late, so an unlabelled pass averaged one zero row into
       the 60 mV rows (gain coefficient 14% high).
     - serious
     - Each code carries the configuration of the row that made it (see S3 below for the form this takes).
     - row ``logic_bench`` (no failure, with codes in their own row and in the next); faults
       ``cal_label_own_config`` and ``cal_gain1_shift`` caught by it (555 and 563 failures)
   * - R5
     - With SEL low and phi_cal off, the sink alone pulled the column to 0 V and the comparator input below
       ground.
     - serious
     - SEL is high for the whole pixel row and phi_cal for the whole calibration row.
     - row ``column_floor`` over seventeen consecutive rows with an overrange (0.45 V least); ``readout``
       prints ``cmp_in_min_v``
   * - R6
     - Bisection of the decision point and 8-row calibration passes on transistors need 290 to 1250
       core-minutes against about 200.
     - serious
     - One transient per decision sample (one auto-zero, then a staircase with a strobe each step), and the
       averaging of calibration rows moved to the model.
     - ``threshold`` runs one transient of 7.25 us per sample; the calibration bench runs each level once a
       column and leaves the 8 rows of a pass to the engine; ``make test`` in CI took 1,371 s on 8 cores
   * - R7
     - A constant-gm bias gives about 1.4 times less current at ss_cold, so bandwidth and reset-loop phase
       margin were not both reachable.
     - serious
     - OTA at 130 uA, bias cut to 15 uA, a nulling resistor near 1/gm2, and a reset-loop bench that keeps
       the column line, phi_s and the pixel follower in the loop.
     - rows ``pm_reset`` (56.7 deg) and ``settling`` (725 ns at ss_cold)
   * - R8
     - RST at vpix + 1.2 V gave a soft reset and a column reset level down to 1.19 V at ss_cold.
     - minor
     - RST high is 5.0 V and vpix is 3.3 V +/- 5%.
     - ``readout`` prints ``reset_level_v`` (1.44 V least, at ss_cold)
   * - R9
     - The noise total left out the sampled charge of the reset and phi_s switches.
     - minor
     - The budget is built per sampling event.
     - row ``noise`` prints the column, amplifier and S/H groups beside the total (117.8 uV worst)
   * - R10
     - An nfet_01v8_lvt hold switch leaks 70 to 165 pA at ff_hot, a droop of 0.5 to 1 mV.
     - minor
     - Switches on the follower gate are nfet_01v8 with L of 0.5 um or more.
     - row ``sh_leakage`` (2.8 pA at ff_hot); ``inl`` reads at the end of the hold window
   * - R11
     - The sink current flowing through the vcal gate makes the 60 mV calibration step column-dependent.
     - minor
     - The sink gate is pulled to vss while phi_cal is high.
     - row ``sink_off_in_calibration`` (0.98 nA); the ``calibration`` bench measures every column's step
       on transistors (60.000 mV at the column) before the engine reads it
   * - R12
     - The S/H needed three ordered edges from one phase.
     - minor
     - Two phases, phi_sh and phi_shd, with break before make inside the block.
     - row ``sh_bit_latch`` (no error)
   * - R13
     - A zero or negative measured step gave a gain coefficient near 4 or garbage.
     - minor
     - A coefficient outside 0.75 to 1.25 is set to 1 and the column flagged. Results saturate.
     - row ``logic_bench``, with a stuck column, a column that the step never reaches, columns out of range
       at both gains, overrange codes and codes below the offset
   * - R14
     - The decision window's total matched neither the linear nor the root-sum-square sum of its parts.
     - minor
     - Systematic 3 mV plus random 3.9 mV at 3 sigma about 63.0 mV gives 56.1 to 69.9 mV.
     - row ``decision`` (60.1 to 65.9 mV)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 32 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At gain 8 with zero signal, phi_s opening after phi_r injects charge into Cin that the OTA balances on
       C and 7C. Shorting 7C at phi_g then discards 7/8 of it, so the gain-8 output moves by 7q/(8C) while
       the gain-1 output does not. The charge varies with the reset level, which calibration never sees.
     - serious
     - 7C leaves the feedback and is shorted onto the summing node when phi_az falls (2.5 us), after phi_r
       opens and before phi_s opens, in every row. At phi_g it returns to out_cds only for gain 1. The phi_s
       injection then refers to the input as q/(8C) at both gains.
     - row ``gain_offset_step``, the change of the gain-8 offset over 8 less the gain-1 offset over the
       reset range (under 5 uV); at one level the difference is -0.14 to -0.27 mV
   * - S2
     - The level plan lets out_ref - out run from -5 to 635 mV against an ADC range of 0 to 600 mV, so a
       full-scale gain-1 pixel and a dark gain-8 pixel with a negative offset both clip.
     - serious
     - A fixed capacitor at the follower gate sets the S/H gain near 0.80 (0.87 at first, lowered for
       overrange, see T5) and the pedestal is raised to about 28 mV. The calibration coefficient restores
       the scale.
     - rows ``sh_full_scale`` (514 mV), ``sh_pedestal`` (28 to 29 mV), ``adc_window_zero`` and
       ``adc_window_top``
   * - S3
     - One ADC channel serves 16 columns, so the first columns of a row can be converted before that row
       ends. A code that arrives in its own row carries the previous row's label, which moves the stored
       offset. A bench that delivers every code one row late still passes.
     - serious
     - The calibration configuration is latched with the gain bit when phi_sh falls and returned to the
       engine beside each code, in place of a fixed one-row delay.
     - row ``logic_bench`` with codes in their own row and in the next; fault ``cal_label_own_config``,
       which labels codes by the engine's own configuration, is caught by it

Review of the first cut
-----------------------

The first cut was reviewed by running its benches with waveforms saved, re-integrating its noise
spectra, and running cases that its benches did not run: crossings, calibration rows on transistors,
mismatch seeds on the whole readout and a cold power-up.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 32 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The noise figure cut every event's spectrum at 156 kHz, where the CDS weighting of the real sampling
       instants exceeds 1 from about 50 kHz. Weighted from 10 Hz, the first cut read about 169 uV at
       ff_hot against 150 uV.
     - serious
     - Every event is integrated from 10 Hz with the weighting of its sampling instants, device by device.
       The sink gate is sampled once a row, so the bias block's noise cancels, and the sink is degenerated
       by 0.3 V.
     - row ``noise`` (108.2 / 99.3 / 117.8 uV at tt / ss_cold / ff_hot); the weighting's known-answer tests in ``tests/test_noise_post.py``
   * - T2
     - Settling was measured from a stiff 5 kOhm source. With the bench pixel on the column the gain-8
       step settled in 1.09 to 1.19 us at ss_cold, and the bench pixel's floating diffusion drooped.
     - serious
     - ``settle`` drives the column from the bench pixel. The bench pixel's floating diffusion has 0.2 pF
       and its transfer gate no source junction. The sink carries 15 uA and the capacitor units are 205 fF.
     - rows ``settling`` (608 and 725 ns at ss_cold, -40 and 105 C) and ``settling_every_corner``; dark rows of ``readout``
   * - T3
     - The next row's reset kicked vref, which held C_H's far plate, so the held output moved by up to
       0.67 mV inside the read window.
     - serious
     - The far plate holds on vhr, a level of its own. The replica follower equals the main one and its
       gate follows like the held gate, so bias disturbances reach both outputs alike.
     - row ``hold_flat`` (31 / 37 / 45 uV); see the crossing runs in ``doc/design_notes.rst`` for the
       one crossing where it is missed
   * - T4
     - The readout check had a 30 mV tolerance at one read instant and compared each row with the step
       read on the column.
     - serious
     - The readout holds four calibration rows, fits each gain's offset and step, and checks every pixel row
       within 2 mV at the output over the whole read window, with named steps found in the same run and
       rows within 3 mV of the decision on each side.
     - rows ``readout_typical``, ``readout`` and ``readout_mismatch`` (no error at any corner, nor in any of 18 mismatch samples); tests in
       ``tests/test_readout_post.py``
   * - T5
     - In overrange the held gate and the comparator input fell below ground (-0.17 V at ff_hot).
     - serious
     - vsh sits 1.0 V under vdd with a S/H gain near 0.80, and the comparator inputs are attenuated to 0.45.
     - rows ``held_gate_floor`` (-0.054 V least) and ``comparator_input_floor`` (0.39 V least)
   * - T6
     - C_H's bottom plate was on the floating held gate.
     - minor
     - The bottom plate is on the driven far plate. The kit's MIM model has no substrate capacitance, so no
       simulation shows the difference.
     - netlist ``analog/sample_hold.spice``; no run covers it
   * - T7
     - The column carried 7,940 um2 of MIM, half of it the sink-gate filter.
     - serious
     - The filter is gone (the gate is held), decoupling is thin-oxide, units are 205 fF, C_H is 0.6 pF
       (0.42 pF since V3).
     - ``make area`` in CI (2,899 um2, 2,965 um2 since V3) and its tests in ``tests/test_cap_area.py``
   * - T8
     - The start-up bench saw only the bias core, while the sink took 24 to 39 us to settle.
     - minor
     - ``bias_startup`` takes the worse of the bias core and the sink current reaching 1% of final.
     - row ``startup`` (6.9 us at every corner)
   * - T9
     - gain_offset_step was read at one reset level, so it could not see an offset that depends on it.
     - minor
     - The new ``gain_offset_step`` bench reads its change over reset levels of 1.45, 1.675 and 1.9 V.
     - row ``gain_offset_step`` (under 5 uV)
   * - T10
     - Column power follows the bias resistor (295 to 438 uW at tt as the resistors move).
     - minor
     - Reported, because the limit is at the typical corner.
     - row ``power`` (364 uW at tt); the crossing runs give 306 and 454 uW at tt with high and low
       resistors, and the datasheet gives the spread

Review of the signed-off column
-------------------------------

The signed-off column was reviewed against the pixel array and ADC channel it will serve: its benches
were rerun with supplies stepped, with the outputs switched onto a loaded bus, at a tolerance ten
times tighter, and with the model's parameters taken from block runs alone.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 32 15

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The model took its gain and offset from the column's own calibration rows, and its transfer
       check covered only part of the gain-8 range.
     - serious
     - Parameters from block runs alone, and a transfer check up to 3 mV under the decision. The
       0.8% was the 7C output plate's wiring to the input plates, which counts as input capacitance
       at gain 8, and 0.17 fF of the OTA's own output-to-input coupling. Both are in the model's
       equations, from an AC run of the array and of the OTA.
     - row ``model_match`` (0.036, 0.054 and 0.075 mV at tt, ss_cold and ff_hot), fault ``model_array_gain1_setting``
   * - V2
     - The discontinuity and the corrected offset spread held by construction, because the same
       calibration rows set the model column and the engine's codes.
     - serious
     - Discontinuity and dark offset also measured on mismatched transistor columns corrected by the
       engine's RTL with their own calibration codes, with seeded read noise sized from .noise. The
       model's block runs draw the same mismatch as the column they stand for.
     - rows ``discontinuity_transistor`` (at most 0.162, 0.128 and 0.199 mV) and ``dark_offset_transistor`` (55.7, 48.1 and 63.6 uV rms)
   * - V3
     - The held gate froze vsh at phi_sh while the replica gate followed vped, so a 10 mV vdd step
       after the hold moved out_ref - out by 9.8 mV.
     - serious
     - The replica gate is sampled from vped at phi_sh through a copy of the held gate's switch onto
       a copy of its capacitors and far plate. C_H and Catt shrink to 0.42 pF and 45 fF so that both
       pairs fit the column's capacitor area.
     - rows ``supply_step_vdd`` and ``sh_supply_step``, fault ``replica_switch_missing``
       (146.55, 141.4 and 46.8 uV at tt, ss_cold and ff_hot,
       open at tt; 31.1, 54.0 and 27.4 uV for the S/H alone)
   * - V4
     - The calibration engine drew more power than the analog column, mostly in its clock tree.
     - serious
     - The coefficient store and calibration sums of each column, the input register, each pipeline
       stage, the divider and its scheduler and the read port are clock-gated with the library's
       clock-gate cell, and the flow reports the engine's power at tt from the routed netlist's own
       switching activity in the logic bench.
     - row ``engine_power_per_column`` (14.06 uW a column at tt), fault ``cal_store_enable_late``
   * - V5
     - Switched onto a 1.5 pF bus holding another column's level, out_ref - out took 768 to 923 ns to
       come within 73 uV, against about 400 ns a column in the ADC channel.
     - serious
     - The held replica gate (V3) and follower loads of seven units (17.5 uA each).
     - row ``bus_settle`` (184, 264 and 133 ns)
   * - V6
     - Sub-millivolt figures were not shown to be converged at the benches' tolerance.
     - serious
     - ``make tolerance`` runs every such row at reltol 1e-4 and 1e-5 at tt. The model bench runs at
       1e-5, where model_match moved by 0.29 of its limit, and the supply-step and bus benches run at
       1e-5 of their own.
     - the study's table in the design notes (``make tolerance`` at commit 04d5147)
   * - V7
     - The INL photocharges were fixed, so gain 1 was measured only to 574 mV at ss_cold.
     - minor
     - A three-row fit transient scales the photocharges at each corner.
     - rows ``inl_gain8`` and ``inl_gain1``, with the reached ends printed (0.015% and 0.018% at worst)
   * - V8
     - The engine saturates corrected words at 0 and clips half the dark noise.
     - minor
     - A programmable black-level pedestal, ``black_level[11:0]``, added to every corrected word
       before saturation.
     - row ``logic_bench`` (its black-level case checks dark words, exact sums and saturation at the
       top), and the calibration bench runs at a black level of 256 words
