supply_step_vdd
===============

The row limits the largest move of out_ref - out over the read window to 146 uV for a 10 mV vdd
step before, between or after the CDS samples. The worst instant is the step between the samples
(3.6 us of the row). Figures are from `benches/supply_step.spice` at reltol 1e-5, where 1e-4 moved
the worst instant by 0.4 uV.

The S/H passes that step through as common mode. With the replica gate sampled from vped through
a matched switch onto matched capacitance, the held gate and the replica gate differ after the
step by 0.80 times the move of out_cds at the sample, to within 1 uV. The residual is the CDS
amplifier's own: out_cds at the sample moves by -191 uV at tt, which is near -303 uV from the
amplifier, offset by +112 uV from a 14 uV move of the column line between the CDS instants. A
10 mV step on vdd after the reset sample therefore appears in the held read as
0.80 x 0.96 x 191 uV, and a faster follower only brings the 0.96 closer to 1.

Attempts
--------

============================================  ===========  ==================  ============
follower current (load units of 2.5 uA)       tt           bus_settle ss_cold  reason
============================================  ===========  ==================  ============
10 uA (four units)                            145.5 uV     430 ns              bus missed
15 uA (six units)                             146.2 uV     near 300 ns         row missed
17.5 uA (seven units, the design)             146.6 uV     263.5 ns            row missed
============================================  ===========  ==================  ============

The same design gives 141.4 uV at ss_cold and 46.8 uV at ff_hot. The row is met by reducing the
CDS amplifier's vdd sensitivity after the reset sample, not in the S/H, and the column keeps the
seven-unit followers that the ADC bus needs.

Where the amplifier's share comes from
--------------------------------------

The step between the samples was rerun at tt with one block at a time moved onto a second,
unstepped 1.8 V supply (copies of the tree, ``supply_step`` reduced to its quiet run and that
step, reltol 1e-5, OTA and array extracted):

====================================  ===========
block on the unstepped supply         tt
====================================  ===========
none (the design)                     146.6 uV
comparator                            146.6 uV
bias                                  235.6 uV
OTA                                   122.8 uV
capacitor array and its switches      71.2 uV
whole CDS amplifier                   94.8 uV
====================================  ===========

The largest share enters through the capacitor array's own vdd connection, that is through the
wells and gate drives of its switches onto the summing node and out_cds, and the OTA adds a smaller
share. The bias block's response to the step partly cancels the rest. Both cells are drawn, so the
fix belongs with the redrawing of the OTA and the array at the column pitch: switches on the
summing node whose off-state gate and well capacitance does not tie it to vdd, and an OTA with
better supply rejection. Until then the row stays open at tt with its best figure, 146.6 uV.
