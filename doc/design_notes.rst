Design notes
============

Each note is a design failure met while building the column, with its cause and the fix now in the
design. Departures from the plan are listed first.

Departures from the plan
------------------------

7C leaves the feedback when phi_az falls
   The plan shorted 7C onto the summing node at phi_g for gain 8. The phi_s injection into Cin, which
   comes after phi_r opens, was then held 7/8 on 7C and discarded at gain 8 only, so the two gains
   carried different offsets that depend on the reset level. The CDS amplifier now connects the output
   plate of 7C to out_cds only while phi_az OR (phi_g AND NOT g8) is true, and shorts it onto the summing
   node otherwise. phi_az falls at 2.5 us, between phi_r (2.4 us) and phi_s (2.6 us), so every injection
   after the reset refers to the input as q/(8C) at both gains. The CDS amplifier has phi_az as an extra
   port for this.

S/H gain near 0.80, vsh 1.0 V under vdd, and a 28 mV pedestal
   With a S/H gain of 0.97 and a 15 mV pedestal, out_ref - out ran from -5 to 635 mV against the ADC's
   0 to 600 mV. A fixed capacitor at the follower gate sets the gain, and vped sits 28 mV above vsh. In
   overrange out_cds rails at vdd, and with the gain at 0.87 and vsh at 0.65 V the held gate fell to
   -0.2 V, where the hold switch's junction conducts. No fixed vsh serves every corner, because the
   lowest held gate follows vdd while the S/H load needs its headroom at 1.71 V. vsh is therefore 1.0 V
   under vdd (0.71 to 0.89 V) and the gain is near 0.80, which keeps the held gate above -0.1 V with a
   railed out_cds. C_H is 0.6 pF with its bottom plate on the driven far plate. The kit's MIM model has
   no substrate capacitance, so that placement changes nothing in simulation.

S/H far plate held on vhr
   At the next row's reset (0.2 us) phi_r, phi_az and phi_s close, out_cds slews and the comparator's
   threshold plate returns to vref, which kicked vref by a few millivolts inside the read window. C_H's far
   plate held on vref carried that to the held gate, while out_ref stayed. The far plate now holds on vhr,
   a level of its own at 0.75 V that nothing else loads, so the S/H has a port vhr in place of vref.

Sink gate sampled once a row
   The plan filtered the sink gate with 8 pF. With the CDS weighting of the real sampling instants that
   filter still passed the bias block's noise between 40 and 156 kHz, and it held half the column's
   capacitor area. The sink gate is now sampled from vbn through a switch while phi_bs is high (7.0 to
   7.8 us, a new phase at vpix level from the row driver) and held on 0.2 pF of thin-oxide gate through
   both CDS samples. The bias block's noise is frozen for the row and cancels. The sink has a port
   phi_bs, and the first row after power-up runs with the sink off until the first sample.

Sink at 15 uA with 0.3 V of degeneration
   The plan's 10 uA sink left the gain-8 step settling too slowly with the bench pixel on the column (see
   below). The sink is six units of the bias stack (15 uA at typical), and its degeneration drop is
   0.3 V so that its resistor's noise stays low. The column power rises by about 16 uW.

Capacitor units of 205 fF
   Cin, C and 7C are built from 10 um units (about 205 fF) in place of 250 fF. This keeps the column's
   capacitor area under 3,000 um2 and lightens the column's load during the charge transfer, at the cost
   of a few microvolts of noise.

Comparator input attenuators
   In overrange the column falls by up to 1.5 V from its reset level. At full coupling that drove the
   preamplifier input to -0.17 V at ff_hot. Each input now has a 135 fF series capacitor and 135 fF to
   vss, so 0.45 of the column step reaches the pair. The threshold is unchanged because both sides
   attenuate alike, and the comparator's own offset and noise referred to the column double.

Bias currents
   Every block takes a 5 uA reference current that the bias block sources into a diode-connected nfet of
   the block's own, and scales it there.

Capacitor array plan
   The 16 units sit in a 4 x 4 core inside a ring of 20 dummy units whose plates are both on vss. The
   two main diagonals of a 4 x 4 core take all four centre cells, which would leave none for C, so Cin
   takes the eight cells of one colour of the checkerboard, every one of them on a diagonal, and its
   centroid is the array's centre. C takes the centre cell in core row 1, column 2, and 7C the other seven
   cells. Every unit has the same via stack beside its contact strip, the same three bottom-plate buses
   under it and the same summing-node strap over it.

OTA resistors on the per-width poly models
   The OTA's cascode-bias and nulling resistors used the generic ``res_high_po`` model, while the
   extraction returns the per-width devices that the layout draws, in four segments for XRC. With the
   PDK's combined models that signoff uses, an operating point of the resistors alone at tt and 2.5 uA
   read XRC at 70.6 kOhm on the generic model (70 um) and 73.5 kOhm as drawn in four 17.5 um segments. Both resistors now name the per-width models, and
   XRC is 67.2 um, drawn as four 16.8 um segments that read 70.7 kOhm at tt, and 68.8 and 73.9 kOhm at
   -40 and 105 C, as the generic model did. A first fix to 60 um was sized from a comparison made in the
   PDK's other ngspice library, which showed a 16% difference, and read 63.5 kOhm as drawn.

Failures and fixes
------------------

The figures in these notes were read on the schematic from ``signoff sim`` runs of the bench named
in each note, while that block was designed. Runs with stand-ins for a neighbouring block say so. Only
the rows of ``signoff/column.toml`` are repeated in CI.

Column noise three times the limit
   The first estimate of the ``noise`` bench gave 420 uV at tt and 105 C against 150 uV. The bias block's current noise
   reached the column 1:1 through the sink mirror, the pixel follower's 1/f noise was large on a
   1 um by 0.5 um device, and the OTA noise that 7C freezes when it is parked had a bandwidth of about
   30 MHz. The sink gate is now filtered (500 kOhm and 8 pF), the sink is degenerated by 0.2 V with a
   matching resistor in the bias stacks, the bench pixel's follower is 4 um by 2 um, and 50 kOhm in
   series with the 7C output switch band-limits the parked noise. With a 2 um by 1 um follower the
   estimate was 117 to 149 uV, no margin at ff_hot. With 4 um by 2 um it read 102 to 135 uV
   (``signoff sim signoff/column.toml noise`` at each corner, 105 C, schematic). Those figures cut
   every spectrum at 156 kHz, which the next note corrects.

Sink pulled down in calibration rows lost its gate charge
   With a filter on the sink gate, pulling that gate to vss in calibration rows left it to recharge
   through 500 kOhm for several microseconds. The cascode gate is pulled down instead, so no current
   flows through the vcal gate and the current device's gate keeps its level. The held gate of today's
   sink relies on the same arrangement.

Degenerated sink left in triode
   The first degenerated sink raised vbn by 0.2 V while vbc stayed, so the current device sat at
   40 mV of V_DS (``column_sink_block`` at tt). The vbc stack carries the same resistor now.

Floating diffusion drift in the bench pixel
   The junction leakage of the reset and transfer devices (a few pA each, in the kit's models at every
   corner) drifted a 3 fF floating diffusion by about 2.6 mV/us in a transient of the bench pixel alone at tt
   (a scratch deck, not kept as a bench), which the readout saw as signal.
   The bench pixel has 10 fF of MIM on the floating diffusion.

OTA locked at zero current
   The cascode gate bias was mirrored from the load diode, so with the inverting input low there was
   no bias at all and the reset could not recover. The cascode bias has its own PMOS mirror from the
   reference.

Cascode bias low at ss_cold
   A mirror of unlike geometry left the input pair 70 mV of V_DS and 81.6 dB of gain
   (``ota_loop`` at ss_cold, with a stand-in bias current). Same-geometry
   units and a longer bias resistor keep 0.12 to 0.23 V.

Reset loop phase margin
   With the nulling resistor at 1/gm2 the reset loop had about 33 degrees on 2.3 pF
   (``ota_loop``, with a stand-in bias current). About 5/gm2 adds a
   left-half-plane zero and gives 54 degrees at ff_hot.

Gain-8 offset from the 7C switch
   The charge of the 7C output switch when phi_az falls gave 9.5 to 14 mV at out_cds (``cds_gain``, with
   stand-ins for the bias and sink). The switch was
   halved, and the short switch is minimum size because its charge at phi_g reaches gain 1 alone.

Bias start-up held a false state at ss_cold
   The start-up device tied vp to vn, and pfet_01v8 needs a V_SG near 1.1 V at -40 C. The start-up
   now pulls vp to vss with a stronger sensing device.

Bias current moved with a slow supply ramp
   The current moved 2.4% over the last 10% of a 1 ms ramp (``bias_startup``). Longer devices and self-biased cascodes on
   the mirror drains bring that to about 0.35%.

Sink headroom at ss_cold
   Drain-induced barrier lowering at -40 C gave a 1.4% current slope, so the headroom figure read
   699 mV (``column_sink_block`` at ss_cold). The cascode is 1 um long, with a triode device in the vbc stack.

S/H INL at ff_hot
   The follower's output resistance at L = 0.5 um compressed the low-output end (0.115% in
   ``sample_hold_block`` at ff_hot). L = 1 um
   gives 0.027%.

S/H settling after the output step
   The output step kicked the shared load gate line, which recovered slowly with 2 um loads. 1 um loads
   bring the error at 5.8 us to 16 uV (``sample_hold_block``
   at ss_cold).

S/H far-plate switches overlapped
   Cross-coupled NOR gates alone overlapped by 0.3 ns, read at the switches' thresholds in a
   scratch run of the S/H. Two slow inverters in each feedback path give
   0.8 to 1.5 ns of non-overlap at every corner.

Finger count gives wrong devices
   With ``nf`` the kit picks the model bin from the total width while the device uses the finger width,
   which either fails or gives a narrower device. Devices are repeated instances instead.

Gain bit glitched at the strobe
   g8 fell low for 0.5 ns at some strobes (``comparator_block``) because trapezoidal integration rang on the latch nodes. The
   comparator benches run with ``method=gear``.

Gain bit glitched in some mismatch samples
   Both StrongARM outputs dip together at the start of a decision, and that briefly set a NAND latch
   wired straight to them. Skewed inverters (strong nfet, weak pfet) now feed an SR latch of NOR gates.

Decisions near the trip point not monotonic
   The default reltol of 1e-3 allows about 2 mV of error on a node, about one strobe step at the
   preamplifier output. The comparator benches run with ``reltol=1e-4``.

Preamplifier gain short of 10 with margin
   With 150 kOhm loads the gain was 10.8 to 11.6 (``threshold`` prints ``preamp_gain``). 200 kOhm loads give 13 to 14.5.

Noise read low by a cut at 156 kHz
   The noise bench integrated each sampling event from 1/(2 x 3.2 us) = 156 kHz up, as if CDS were a
   brick wall. The real sampling instants (phi_r at 2.4 us, 7C parked at 2.5 us, phi_sh at 5.6 us)
   weight noise common to both samples by up to 4 near 156 kHz and pass much of it down to 50 kHz. The
   bench now integrates every event from 10 Hz and combines each device's spectra coherently with the
   weighting of those instants. On the first cut's circuit with the sink filter replaced by the held
   gate, that read 127.2 uV at tt (``noise``, 105 C, schematic). The bench pixel's larger floating
   diffusion brought 114.0 uV at ff_hot, the 205 fF units and the 15 uA sink raised it to 126 uV, and
   0.3 V of sink degeneration with a 1.5 um select device brought it to 119.4 uV (``noise`` at ff_hot,
   105 C, schematic, one run after each change).

Settling too slow with the bench pixel on the column
   With the bench pixel driving the column, Cin's reconnection at 4.2 us kicks the column by 25 to 28
   mV, and the pixel follower pulls it back with a time constant near 130 ns. The first cut settled in
   1.09 and 1.19 us at ss_cold (-40 and 105 C), 0.73 and 0.89 us once the bench pixel's drift was
   stopped (``settle`` at ss_cold, schematic). A 15 uA sink raises the follower's transconductance and
   10 um capacitor units lighten the column, which gave 0.60 and 0.73 us, and the select device sized
   for 15 uA brought 0.56 and 0.68 us.

Bench pixel drifted in dark rows
   The floating diffusion lost 2.4 mV between the CDS samples in a dark row at ss_cold and 105 C (1.6
   mV at the column) in a scratch copy of the ``settle`` deck. Two causes were found. The transfer
   gate's source junction on pd leaked, so every transfer refilled pd from the floating diffusion, and
   the floating diffusion's own junctions leaked an estimated 15 fA onto about 25 fF (from its slope
   between transfers). The transfer gate's source
   now has no junction, because a pinned photodiode is not an n+ diffusion, and the floating diffusion
   carries 0.2 pF. A dark row then read 0.29 mV at ff_hot in the same scratch deck. In the
   ``readout`` runs at the three corners (schematic), dark pixel rows read within 0.16 mV at the column
   of the calibration rows' offset.

Row after an overrange read high
   The readout's 30 mV row after an overrange row read 2.1 to 3.6 mV high at the output at every corner
   (``readout``, schematic). In overrange the floating diffusion falls below the level that pd reaches
   through the transfer gate, so pd followed it down and was refilled from the next row's floating
   diffusion. TX now rises to 2.5 V, which holds pd near 1.3 V during the transfer, below the floating
   diffusion even in overrange, and each photocharge pulse ends 0.3 us before TX falls so that pd
   recovers through the transfer gate. In a scratch copy of ``settle`` at tt the excess of the row after
   overrange fell from 0.51 to 0.12 mV at the column.

Held output kicked at the end of a calibration row
   When phi_cal falls, the sink's cascode gates recharge from vbc, which dips by about 0.25 V and moves
   the S/H load gate by about 200 uV. The main follower (15 uA) and the replica (5 uA) drive equal bus
   loads, so they answered at different speeds and out_ref - out moved by 88 to 209 uV inside the read
   window (``readout`` at the three corners and at the crossings, schematic, the 0.2 mV on the load
   gate from a run at tt with the gate saved). Both followers now carry 10 uA into equal loads, which
   brought the move to 19, 34 and 49 uV at tt, ss_cold and ff_hot, and widening the followers for
   headroom (below) raised ff_hot to 62 uV. The held gate
   floats on C_H and Catt, so a load-current step still lifted it through the follower's gate-source
   capacitance while the replica gate sat on the stiff vped line. The replica gate now takes vped
   through 0.5 MOhm onto 0.7 pF of thin-oxide gate, so both gates follow alike, and the move is 31 to 45
   uV at the three corners (``readout``, schematic).

S/H gain rising toward full scale at 1.71 V
   At ss, -40 C and 1.71 V with low resistors and capacitors the 580 mV readout row read 2.8 mV high
   against the calibration rows' 60 mV step, because the S/H loads had about 0.22 V across them at the
   dark end and left saturation (``readout`` at that crossing, schematic). The loads and followers are
   twice as wide, and the row reads 0.8 mV high there and 0.5 mV at ss_cold.

Held gate below ground in overrange
   A railed out_cds drove the S/H's held gate to -0.2 V at ff_hot with vsh at 0.65 V and a gain of 0.87.
   See the departure on the S/H levels for the fix. The readout prints the least held gate and
   comparator input over the overrange row and the next.

Comparator input below ground in overrange
   The comparator's input capacitor coupled the whole overrange column step (up to 1.5 V) onto a node
   auto-zeroed near 1.0 V, which fell to -0.17 V at ff_hot. The attenuators described above keep it
   above 0.38 V (``readout``, schematic).

Sink current stepped by the gate sample
   The sample switch's channel charge lowers the held sink gate by a few millivolts when phi_bs falls, so
   the sink current differs by about 1.8% between the sample window and the rest of the row. It is the
   same in every row and outside both CDS samples. The block bench and the start-up bench read the sink
   current outside the window.

Gain 8 at 7.63 on the drawn array
   The first extracted array read a gain-8 gain of 7.633 at tt (``signoff sim`` of ``cds_gain``, OTA and
   array extracted). At gain 8 the 7C plates are shorted onto the summing node, so any coupling from p7
   to out acts as feedback capacitance and any coupling from p7 to top as input capacitance. The three
   bottom-plate buses ran bare on m1, 2 um apart under every core row, and gave 12.9 fF from p7 to out and
   31 fF from p7 to top (coupling capacitors summed from ``signoff extract`` of the array). The buses are
   now 3 um apart with vss guards between them, and the out bus runs under a vss strip on m2. The same
   sums then give 2.1 fF from p7 to out and 21.8 fF from p7 to top, and ``signoff sim`` of ``cds_gain``
   read 7.968 at tt, 7.971 at ss_cold and 7.963 at ff_hot. The CI run of deee233, after the resistor
   change above, reads 7.9692, 7.9710 and 7.9625. An m2 sheet over all three buses did as well for the
   gain, but it raised the ground capacitance of p7, which sits on the summing node at gain 8, from 64 to
   170 fF in the same sums.

Noise bench lost the column switch
   The extraction renumbers the array's devices and returns the column switch's nfet as four fingers, so
   the noise bench could no longer print that switch's gds by name, which it needs to replace the kit's
   negative channel noise of a fully-on g5v0d10v5 device. The bench now reads gds from a replica of the
   switch at the same gate, source and body voltages with no drain-source voltage, driven from a noiseless
   copy of the column. ``benches/noise_post.py`` takes the channel noise off every finger that matches the
   switch and books 4kT gds through the pilot resistor once. With the schematic switch, an operating point
   of the noise bench at tt and 105 C read 3.228 mS for both the replica and the switch. With the switch
   extracted, the same operating point read 3.228 mS for the replica and 4 x 0.806 mS (3.225 mS) for the
   four fingers.

Extracted MIM units read high
   The extracted array carries about 9.8 fF between each unit's top plate and its bottom-plate net on top
   of the MIM device, and the OTA's 1 pF Miller capacitor carries 44 fF more (coupling capacitors summed
   from ``signoff extract`` of both cells). Both match the kit's m4 to
   m3 overlap capacitance in Magic's extraction rules (84.03 aF/um2) over the top plate, which Magic
   counts although the capacitor's own top electrode lies between the two metals. It is 4.4% of every
   unit alike, so the ratios hold. It slows the extracted OTA a little, and it is left in the extracted
   netlist that signs off. With it and the wiring on the summing node and p7, settling at ss_cold moved
   from 561 and 681 ns on the schematic to 608 and 725 ns with the OTA and array extracted (CI run of
   ``signoff/cds_amp.toml`` at deee233).

Column capacitor area
   The first cut carried 7,940 um2 of capacitors a column, half of it the 8 pF sink-gate filter. The held
   sink gate, thin-oxide decoupling in the bias block, 205 fF capacitor units, a 0.6 pF C_H and smaller
   comparator capacitors bring it to 2,899 um2 (``make area``), 81 um2 of it the S/H replica-gate
   capacitor added later.

Model offsets taken on a stiff column source
   The first model took its offsets and gains from a CDS cycle with the column driven through 5 kOhm
   from a stepped source. Its gain-8 offset there was 8.62 mV at tt, against 8.23 mV in calibration rows
   through the vcal gate, and the model read 0.34 to 0.44 mV above the transistors over the whole gain-8
   transfer (``signoff sim`` of ``model`` at the three corners). No run isolated what moves the offset
   with the column's source. The model now takes offsets and gains from the column's own calibration
   rows, the same rows that the calibration engine reads, and the largest difference at tt fell to
   0.29 mV.

Calibration sum update too slow for 50 MHz
   In a trial of the stock flow through placement, run by hand outside ``flow/cal_flow.sh`` and not
   kept, the first engine missed the 20 ns period by 1.5 ns at the slow corner with estimated wiring. Pipeline stages were added, and the same trial then left
   2.1 ns of setup slack, with the worst path on the update of a column's calibration sum. The slack
   that counts comes from the routed flow in CI.

Standby switches leaked into the bias
   The first standby switches on vp, vn and the block-current outputs were 0.15 um long. Their leakage
   at 105 C moved ib_ota at code 2 by -1.15% at ff_hot with pd low (``signoff sim`` of
   ``bias_startup`` and of ``readout``, schematic). At 1 um long they move it by +0.13%.

Bias trim stepped too little
   The first trim segments were sized for a core current that goes as 1/R^2, and gave 0.86, 0.91 and
   1.07 of code 2 for codes 0, 1 and 3. This core's current goes nearer 1/R^1.5 over the trim range,
   and the resized segments give 0.82, 0.89 and 1.10 at every corner (``trim`` bench, schematic).

Comparator latch balanced at the operating point
   In an idle run with no strobe, the operating point can leave the comparator's SR latch balanced at
   mid-supply, where it draws 161 uA at ff_hot. A strobe resolves it in every row, so only idle benches
   see it: ``standby`` and ``trim`` set the latch with ``.ic`` before they measure a current.

INL photocharge fit
   A first fit of the INL photocharges, a quadratic through the origin over both fit points, left gain
   1 at 593.1 mV at ss_cold, 1.9 mV under its aim of 595 mV, because the pixel's conversion gain bends
   below 150 mV and not near the top. Each gain's current is now scaled by its own ratio of aim to
   measured step, which lands within 0.6 mV of the aim at the three corners (``inl``, extracted).

Replica gate that followed vped
   The replica follower's gate followed vped through 0.5 MOhm, while the held gate froze vsh at
   phi_sh. Both levels follow vdd, so a 10 mV vdd step after the hold moved out_ref - out by 9.8 mV,
   and on the ADC bus the replica gate, kicked through its follower, relaxed through its 0.35 us
   filter. The replica gate is now sampled from vped at phi_sh by a copy of the held gate's switch
   onto copies of C_H, Catt and the far plate, whose switch is held on vhr. Matched pairs at the old
   size would have needed 3,181 um2 of capacitors, so C_H and Catt both shrank to 0.70 of their area
   (0.42 pF and 45 fF). ``make area`` gives 2,965 um2, and the S/H gain stays at 0.798.

Followers too weak for the ADC bus
   With 10 uA a follower, a bright read switched onto a bus left near 0.3 V took 430 ns at ss_cold to
   come within 73 uV (``bus_settle``, reltol 1e-5), because the follower cuts off and its load alone
   slews 1.5 pF back up. Seven load units (17.5 uA a follower) bring it to 264 ns. Column power at tt
   rose from 364 to 390 uW.

Supply step between the CDS samples
   ``supply_step_vdd`` reads 146.5 to 146.8 uV at tt against 146 uV. The S/H passes the step as common
   mode, and the residue is the CDS amplifier's own response to vdd after the reset sample. Runs with
   one block at a time on an unstepped supply put most of it in the drawn capacitor array's vdd
   connection, with a smaller share in the OTA. Follower currents of 10, 15 and 17.5 uA gave 145.5,
   146.2 and 146.6 uV. The row stays open at tt until the array and OTA are redrawn, and the attempts
   and the split by block are recorded under Attempts, supply_step_vdd.

Narrow-load fault no longer caught
   The planted fault ``sh_load_narrow`` draws the S/H loads 2 um wide. With four load units it moved
   ``model_match`` to 1.50 mV at ss_cold. With seven units the held output still settles before the
   read window, and ``model_match`` reads 0.19 mV at ss_cold and 0.15 mV at ff_hot with the fault
   (``signoff sim`` of ``model`` on a patched copy). The fault stays in and is listed as a miss in
   ``signoff/pending``.

Wider decision spread
   The gain decision over 30 mismatch samples a corner reads 58.8 to 67.6 mV (mean +/- 3 sigma) in the
   CI runs of 04d5147 and 9ed43d8, against 60.1 to 65.9 mV in the run of 5c18a9e, inside the 55 to 72
   mV limit at every corner. The nominal decision did not move (63.07 mV at tt). Between those runs
   the bias gained its trim segments and standby switches and the S/H its sampled replica. No run has
   yet isolated which change widened the spread.

Calibration engine
------------------

Engine power after clock gating
   With the coefficient store, the calibration sums, the pipeline, the divider and the read port behind
   41 clock gates, the flow's power at tt from the logic bench's own activity fell from 486.7 to 43.0 uW
   a column, against 36 uW. Two thirds of the rest was clock tree that runs every cycle: CTS built the
   whole tree of clkbuf_16 cells and added delay buffers and dummy loads to balance the latency of the
   gated trees against the ungated one. The clock tree is now built of clkbuf_4 cells with no latency
   balancing and no dummy loads, which gave 19.1 uW, and one more gate, enabled only while a calibration
   runs, now clocks the 32 per-column gates, the scheduler and the divider, so that between calibrations
   the free-running clock reaches 8 gates and 30 flip-flops. That gave 14.1 uW a column. The skew that
   the gates leave costs about 110 hold buffers at the fast corner.

Corrected words that do not follow the column
   The calibration bench took the jump at the switch from lines through the corrected words, so an
   engine whose words stood still, or moved at half the rate at one gain, would have shown a small
   jump and a small dark spread. The line fits now fail unless the corrected words follow the column
   within 25% of one word a word at each gain. Replayed on the saved engine logs of the 30 columns of
   the CI run of 8185925, every model sweep and every transistor column passes the check.

Flow time of the gated engine
   The clock-gated engine's detailed route starts with 4,000 to 5,000 violations, mostly met1 shorts and
   spacing, where the engine before gating had about half as many, and the antenna repair then routes it
   once or twice more. The flow took 13 minutes and 23 CPU-minutes before gating and 25 to 28 minutes and
   46 to 51 CPU-minutes since. A repair of antennas against ratios 30% under the limits after global
   routing (``flow/post_grt.tcl``) cut the extra passes from two to one on one run. A run at 30%
   utilization and a placement density of 0.35 (against 40% and 0.47) still left 4,145 violations on
   the first route and needed an antenna pass, so it was stopped there and not kept. The first route's
   congestion is not solved.

Model from block runs
---------------------

Gain-8 ratio of the array and the column's gain
   With parameters from block runs alone, the model's gain 8 came out 0.8% under the column's (7.911
   from the netlist's capacitances against 7.968 measured), and a fitted loss term took it up. An AC run
   of the extracted array alone, with its switches held in the gain-8 setting, reads 1,748.4 fF from the
   summing node to the input plates where the netlist's Cin and its wiring give 1,726.6 fF (design runs
   of ``model/decks/blocks_static.spice`` and a sum over the extracted netlist of ``cds_gain`` at tt, on
   the tree of commit 7fe0f69, not kept; the CI run of fb3573c prints the same gain-8 ratio, 7.9746). The 7C's
   output plate p7 is shorted onto the summing node at gain 8, and its wiring carries 21.8 fF to the
   input plates' net, so at gain 8 that coupling is input capacitance. At gain 1 the same plate follows
   out_cds and the coupling only loads the output. The model now takes the summing node's capacitance to
   the input, to the output and to fixed nets at each gain from that AC run, so the 7C plate's coupling
   is in its equations. The last 0.077% came from the OTA itself: with its inputs and output held, an
   AC run reads 0.17 fF from its output onto its inverting input, which adds to the feedback. With both
   terms and no fitted loss, the model's gain 8 is 7.9673 at tt against 7.9677 from the ``cds_gain``
   bench.

Block runs of a mismatched column
   ngspice draws each device's mismatch in instance order, depth first, so a block run in a deck of its
   own is a different random column from the column run of the same seed. Each block deck therefore
   instantiates the column's devices in the column run's order (bench pixel, line, bias, comparator,
   S/H, OTA, array), the blocks not under test parked at 0 V, and places every other kit device after
   the block under test. A listing of the expanded netlists at seed 1 (a design run on the tree of commit eca03b8, not kept)
   showed the same delvto on all
   240 MOSFETs and the same value on every MIM capacitor of the bias, comparator, S/H and CDS amplifier in
   the whole-column run and in the CDS block deck. The column's blocks were reordered (comparator before
   the S/H) so that the decision bench needs no parked S/H, which had cost it 80% more time.
   ``tests/test_draw_order.py`` checks the order of every block deck against the column run's.

Simulator tolerance
-------------------

A figure finer than the simulator's error is no measurement. ``make tolerance`` (``scripts/tolerance.py``)
copies the tree twice, sets every reltol of each copy to 1e-4 or 1e-5, checks every deck that ngspice
ran for that value, and runs each row whose limit is under a millivolt at the output at tt, one thread a
run. A row whose figure moves by more than a tenth of its limit needs 1e-5. The discontinuity is taken
on the nominal column (``--samples 0``). The table below is that run at commit 04d5147, with the OTA and
the capacitor array extracted.

.. code-block:: text

   =====================  ======================================  ===============  ==========  =========  =========  ============  ==========  ==========  ==========
   row                    figure                                  limit            at 1e-4     at 1e-5    change     change/limit  CPU s 1e-4  CPU s 1e-5  verdict
   =====================  ======================================  ===============  ==========  =========  =========  ============  ==========  ==========  ==========
   hold_flat              readout.hold_flat_uv                    at most 73 uV    5.974       5.9541     -0.0199    0.000         133         179         converged
   inl_gain8              inl.inl_g8_pct                          at most 0.15 %   0.043586    0.0075521  -0.036     0.240         104         150         needs 1e-5
   inl_gain1              inl.inl_g1_pct                          at most 0.15 %   0.0095971   0.0098464  +0.000249  0.002         104         150         converged
   settling_every_corner  settle.settle_ns                        at most 1000 ns  541.28      541.34     +0.06      0.000         137         162         converged
   comparator_kickback    comparator_block.kickback_mv            at most 1 mV     0.077       0.077      +0         0.000         24          23          converged
   gain_offset_step       gain_offset_step.offset_step_change_mv  -0.5 to 0.5 mV   -0.0044875  -0.004675  -0.000188  0.000         146         168         converged
   supply_step_vdd        supply_step.vdd_step_uv                 at most 146 uV   146.6       146.5      -0.1       0.001         267         311         converged
   bus_settle             bus_settle.settle_ns                    at most 350 ns   185         184        -1         0.003         272         279         converged
   model_match            model.error_mv                          at most 1 mV     0.4077      0.0351     -0.373     0.373         125         176         needs 1e-5
   discontinuity          calibration.discontinuity_mv            at most 1 mV     0.0241      0.0389     +0.0148    0.015         73          97          converged
   =====================  ======================================  ===============  ==========  =========  =========  ============  ==========  ==========  ==========

The benches now run as follows. ``model`` runs its decks at 1e-5. ``inl`` moved to 1e-5 after this
run, because its gain-8 figure moved by a quarter of its limit. ``supply_step`` and ``bus_settle`` set
1e-5 of their own, because one supply-step run moved by 26 uV between the two while the S/H was sized. Every
other row holds at 1e-4. After the study, the benches whose step was capped at their print step
took a larger maximum step (10 to 20 ns), which cut their CPU time: ``readout``, ``cds_gain``,
``gain_offset_step`` and the model's decks. Single runs at tt at commit 9ed43d8 against
the study's columns moved gain_offset_step from -4.68 to -4.63 uV, hold_flat from 5.95 to 5.93 uV and
model_match from 0.035 to 0.012 mV, each under a tenth of its limit. ``supply_step`` and ``bus_settle``
keep a 1 ns step: with 10 ns, the bright read at ff_hot left the bus more than 73 uV from the
undisturbed run at the end of the read window, where the next row's phases switch, because the two
runs no longer shared their steps there (CI run of 9ed43d8).

With the model from block runs and the transistor calibration rows, ``python3 scripts/tolerance.py
model_match discontinuity discontinuity_transistor dark_offset_transistor`` ran on the tree of
commit f70cc22, whose benches and decks are those of 055580a (the dark offset is the nominal column's
dark level, not the spread):

.. code-block:: text

   ========================  =======================================  ==============  =======  =======  =======  ============  ==========  ==========  ==========
   row                       figure                                   limit           at 1e-4  at 1e-5  change   change/limit  CPU s 1e-4  CPU s 1e-5  verdict
   ========================  =======================================  ==============  =======  =======  =======  ============  ==========  ==========  ==========
   model_match               model.error_mv                           at most 1 mV    0.3408   0.0361   -0.305   0.305         66          90          needs 1e-5
   discontinuity             calibration.discontinuity_mv             at most 1 mV    0.0475   0.0576   +0.0101  0.010         58          89          converged
   discontinuity_transistor  calibration.discontinuity_transistor_mv  at most 1 mV    0.0493   0.0586   +0.0093  0.009         58          89          converged
   dark_offset_transistor    calibration.dark_offset_transistor_uv    at most 100 uV  98.71    99.85    +1.14    0.011         58          89          converged
   ========================  =======================================  ==============  =======  =======  =======  ============  ==========  ==========  ==========

The model's error still needs 1e-5, where its bench runs. The calibration bench's figures move by
about a hundredth of their limits and it stays at 1e-4.

Crossing runs
-------------

The specification's ranges allow corners beyond the three that CI runs. ``make crossings`` runs each
block's shortest bench and the whole-column readout once at six of them, with ``crossings/column.toml``
adding the corners to the column's own configuration: ss at -40 C and 1.71 V with low resistors and
capacitors (``ss_cold_rclow``), ff at 105 C and 1.71 V with high resistors and capacitors
(``ff_hot_lowv_rchigh``), ff at -40 C and 1.71 V (``ff_cold_lowv``), ss at 105 C and 1.89 V
(``ss_hot_highv``), and tt with both passive corners (``tt_rchigh``, ``tt_rclow``). It also runs the
``trim`` bench at tt_rclow and at ss_cold, whose resistors and capacitors are high. The trim pick is
shown there and not in CI, because CI's CPU budget of 180 minutes has no room for two more corners of
every bench. The figures below come from that run at commit 9ed43d8 (1,204 s of CPU in 44 runs), with
the OTA and the capacitor array extracted from their layout and the other blocks on their schematics,
each bench at the corner's own temperature.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_rclow
     - ff_hot_lowv_rchigh
     - ff_cold_lowv
     - ss_hot_highv
     - tt_rchigh
     - tt_rclow
   * - readout errors
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - hold flatness (uV, limit 73)
     - 10.4
     - 5.5
     - 5.9
     - 6.4
     - 5.5
     - 7.3
   * - column power at code 2 (uW)
     - **410**
     - 342
     - 292
     - **502**
     - 328
     - **486**
   * - least held gate (V)
     - -0.046
     - -0.047
     - -0.054
     - 0.059
     - -0.026
     - -0.023
   * - least comparator input (V)
     - 0.50
     - 0.31
     - 0.56
     - 0.41
     - 0.52
     - 0.45
   * - gain-8 settling (ns)
     - 404
     - 619
     - 511
     - 591
     - 660
     - 433
   * - reset-loop phase margin (deg)
     - 48.2
     - 62.2
     - 56.9
     - 59.3
     - 63.3
     - 53.2
   * - S/H INL (%)
     - 0.032
     - 0.008
     - 0.005
     - 0.012
     - 0.008
     - 0.014
   * - S/H supply step (uV, limit 73)
     - **92.8**
     - 28.2
     - 26.6
     - 36.6
     - 27.3
     - 36.8
   * - sink headroom (mV)
     - 387
     - 513
     - 356
     - 549
     - 426
     - 475
   * - start-up (us)
     - 6.9
     - 6.9
     - 6.9
     - 6.9
     - 6.9
     - 6.9

The comparator read its gain-bit sequence without error everywhere, and the hold flatness, which
missed at ff_hot_lowv_rchigh (98 uV) before the replica gate was sampled, now reads 5.5 uV there.
These results stand unmet and are listed here:

- The column power at code 2 exceeds 400 uW at ss_cold_rclow (410 uW), ss_hot_highv (502 uW) and
  tt_rclow (486 uW). The specification sets power at the typical corner only, where it is 390 uW. Power
  follows the bias resistor, and the trim below brings tt_rclow to 396 uW at the code a test picks.
- The S/H's own supply-step figure misses its 73 uV at ss_cold_rclow (92.8 uV). It is met at the three
  corners of CI. No run has yet split it between the two follower paths at that corner.

Bias trim at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``trim`` bench reads the column's idle vdd current at each code, with the row driver stopped and
the comparator latch set, and picks the code nearest 179.63 uA, the idle current of code 2 at tt that
the same bench reads. At that code it then runs a gain-8 row for power and the 0.6 V settling step.

.. list-table::
   :header-rows: 1

   * - Corner
     - Idle current at codes 0, 1, 2, 3 (uA)
     - Code picked
     - Power (uW)
     - Settling (ns)
   * - tt_rclow
     - 197.9, 214.6, 242.4, 267.2
     - 0
     - 396 (limit 400)
     - 484
   * - ss_cold
     - 114.6, 123.2, 136.9, 149.3
     - 3
     - 306
     - 577 (limit 1000)

The codes step the current by 0.82, 0.89, 1.00 and 1.10 of code 2. The pick runs at the corner's own
temperature, so at ss_cold it is taken at -40 C, where the current is lowest and the top code is
picked.
