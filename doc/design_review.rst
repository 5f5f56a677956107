Design review
=============

The plan of the column was reviewed before design work by readers who had no part in it and who worked
concrete cases through it. Each finding below has the case that failed, its severity, the fix that the
design now carries, and the run that shows the fix holding. Rows are those of ``signoff/column.toml``
and figures come from the schematic in the CI run of ``signoff run signoff/column.toml`` at commit
8d77fca, worst over the three corners. A finding marked open has no run yet, and its part stands in the
pending list (``signoff/pending``).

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
     - rows ``inl_gain8`` and ``inl_gain1`` (0.050% worst); rows ``sh_follower_headroom`` and
       ``sh_follower_headroom_hold`` (995 and 558 mV least)
   * - R2
     - Parking 7C on vref after a reset across the OTA multiplies the OTA offset by 8 at gain 8 (40 mV for a
       5 mV offset) and stops the cancellation of 1/f noise.
     - serious
     - 7C is shorted onto the summing node when it leaves the feedback, so no charge moves and the output
       offset is the OTA offset at both gains.
     - ``cds_gain`` prints the output offset at both gains (9.0 and 1.3 mV at tt); ``noise`` prints each
       sampling event
   * - R3
     - Zero signal sat at the bottom of the ADC window, and V_SG moved the window by 0.47 V over corners, so a
       column with a negative offset read code 0.
     - serious
     - A replica follower on vped is converted against the main one, which cancels V_SG and adds a
       pedestal. The threshold is centred at 63.0 mV.
     - rows ``adc_window_zero`` and ``adc_window_top`` (codes 295 and 3241)
   * - R4
     - Samples reach the calibration engine one row late, so an unlabelled pass averaged one zero row into
       the 60 mV rows (gain coefficient 14% high).
     - serious
     - Each code carries the configuration of the row that made it (see S3 below for the form this takes).
     - open: the calibration engine and its bench are not built yet
   * - R5
     - With SEL low and phi_cal off, the sink alone pulled the column to 0 V and the comparator input below
       ground.
     - serious
     - SEL is high for the whole pixel row and phi_cal for the whole calibration row.
     - row ``column_floor`` over twelve consecutive rows with an overrange (0.56 V least); ``readout``
       prints ``cmp_in_min_v``
   * - R6
     - Bisection of the decision point and 8-row calibration passes on transistors need 290 to 1250
       core-minutes against about 200.
     - serious
     - One transient per decision sample (one auto-zero, then a staircase with a strobe each step), and the
       averaging of calibration rows moved to the model.
     - ``threshold`` runs one transient of 7.25 us per sample; the whole CI run took 168 s on 8 cores
   * - R7
     - A constant-gm bias gives about 1.4 times less current at ss_cold, so bandwidth and reset-loop phase
       margin were not both reachable.
     - serious
     - OTA at 130 uA, bias cut to 15 uA, a nulling resistor near 1/gm2, and a reset-loop bench that keeps
       the column line, phi_s and the pixel follower in the loop.
     - rows ``pm_reset`` (59.6 deg) and ``settling`` (372 ns at ss_cold)
   * - R8
     - RST at vpix + 1.2 V gave a soft reset and a column reset level down to 1.19 V at ss_cold.
     - minor
     - RST high is 5.0 V and vpix is 3.3 V +/- 5%.
     - ``readout`` prints ``reset_level_v`` (1.48 V least, at ss_cold)
   * - R9
     - The noise total left out the sampled charge of the reset and phi_s switches.
     - minor
     - The budget is built per sampling event.
     - row ``noise`` prints each event beside the total (134.6 uV worst)
   * - R10
     - An nfet_01v8_lvt hold switch leaks 70 to 165 pA at ff_hot, a droop of 0.5 to 1 mV.
     - minor
     - Switches on the follower gate are nfet_01v8 with L of 0.5 um or more.
     - row ``sh_leakage`` (2.5 pA at ff_hot); ``inl`` reads at the end of the hold window
   * - R11
     - The sink current flowing through the vcal gate makes the 60 mV calibration step column-dependent.
     - minor
     - The sink gate is pulled to vss while phi_cal is high.
     - row ``sink_off_in_calibration`` (0.66 nA); the calibration bench is open
   * - R12
     - The S/H needed three ordered edges from one phase.
     - minor
     - Two phases, phi_sh and phi_shd, with break before make inside the block.
     - row ``sh_bit_latch`` (no error)
   * - R13
     - A zero or negative measured step gave a gain coefficient near 4 or garbage.
     - minor
     - A coefficient outside 0.75 to 1.25 is set to 1 and the column flagged. Results saturate.
     - open: the calibration engine is not built yet
   * - R14
     - The decision window's total matched neither the linear nor the root-sum-square sum of its parts.
     - minor
     - Systematic 3 mV plus random 3.9 mV at 3 sigma about 63.0 mV gives 56.1 to 69.9 mV.
     - row ``decision`` (61.5 to 64.8 mV)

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
     - row ``gain_offset_step``, the gain-8 offset over 8 less the gain-1 offset (-0.10 to -0.21 mV)
   * - S2
     - The level plan lets out_ref - out run from -5 to 635 mV against an ADC range of 0 to 600 mV, so a
       full-scale gain-1 pixel and a dark gain-8 pixel with a negative offset both clip.
     - serious
     - A fixed capacitor at the follower gate sets the S/H gain near 0.87 and the pedestal is raised to about
       28 mV. The calibration coefficient restores the scale.
     - rows ``sh_full_scale`` (553 mV), ``sh_pedestal`` (28 to 29 mV), ``adc_window_zero`` and
       ``adc_window_top``
   * - S3
     - One ADC channel serves 16 columns, so the first columns of a row can be converted before that row
       ends. A code that arrives in its own row carries the previous row's label, which moves the stored
       offset. A bench that delivers every code one row late still passes.
     - serious
     - The calibration configuration is latched with the gain bit when phi_sh falls and returned to the
       engine beside each code, in place of a fixed one-row delay.
     - open: the calibration engine is not built yet; the rule stands in its pending row
