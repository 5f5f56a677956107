* column bias

.subckt bias vbn vbc ib_ota ib_cmp ib_sh pd trim1 trim0 vdd vss

* beta multiplier, 2.5 uA a branch, long devices for supply rejection
XMpa top vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMpb vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMna vn vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnb1 bottom vn source vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnb2 bottom vn source vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnb3 bottom vn source vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMnb4 bottom vn source vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* supply cascodes
* Each mirror's free drain is cascoded by a wide lvt device driven from the opposite diode, so
* neither drain follows vdd. Without them the current moved 2.4% over the last 10% of a ramp.
XMpc vn vp top vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMnc vp vn bottom vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* degeneration, sets the current
XRs source trim_a vss sky130_fd_pr__res_high_po_0p35 l=23.78

* trim segments under the degeneration
* Every block current mirrors the core, so two switched segments of the core's resistor step them
* all by about 10% a code (codes 0 to 3 give 0.82, 0.89, 1.00 and 1.10 of code 2). The wide poly
* keeps each segment long enough to draw, and the switches sit at the ground end, where the full
* gate drive keeps them small beside a segment at every temperature.
XRta trim_a trim_b vss sky130_fd_pr__res_high_po_1p41 l=6.8
XRtb trim_b vss vss sky130_fd_pr__res_high_po_1p41 l=17.3
XMta trim_a trim0 trim_b vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMtb trim_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* start-up
* The pull-up is long so that its trickle stays small. Once vn rises, Mss holds kick low and
* Msk releases vp. pd turns the pull-up off, so standby draws no trickle.
XMsu kick pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMss kick vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsk vp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* block currents, two units for 5 uA each
XMo1 ib_ota vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMo2 ib_ota vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMo3 ib_cmp vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMo4 ib_cmp vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMo5 ib_sh vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMo6 ib_sh vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* sink gate stacks, one unit each
XMob vbn vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMoc vbc vp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* vbn, one unit of the sink's cascode over one unit of its current device
XMbc vbn vbc mirror vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbn mirror vbn bdegen vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* degeneration, one sink unit's share of the sink's resistor, also under the vbc stack
* so that the cascode gate rises with the current device's source
XRbd bdegen vss vss sky130_fd_pr__res_high_po_0p35 l=120
XRcd cdegen vss vss sky130_fd_pr__res_high_po_0p35 l=120

* vbc, diode over a narrow device in triode that sets the current device's drain near 0.2 V
XMcd vbc vbc drop vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMct drop vbc cdegen vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* decoupling, thin-oxide gates in inversion
* vbc recharges the sink's cascode gates when a calibration row ends, and vbn absorbs the kick
* of the sink's sample switch.
XMdc vss vbc vss vss sky130_fd_pr__nfet_01v8 w=7.5 l=7.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMdn vss vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* standby
XMpdn pd_b pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpdp pd_b pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* core and start-up off in standby
* The core switches are 1 um long, so that their leakage at 105 C leaves the current alone.
XMoffp vp pd_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMoffn vn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMoffk kick pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* outputs to vss in standby
* The block mirrors then rest with their gates at ground, where the output mirrors' leakage at
* 105 C, multiplied in the OTA's output stage, would otherwise hold them in weak inversion.
XMoffb vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMoffc vbc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMoffo ib_ota pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMoffm ib_cmp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMoffs ib_sh pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire
Cw_vp vp vss 5f
Cw_vn vn vss 3f
Cw_source source vss 2f
Cw_bdegen bdegen vss 2f
Cw_cdegen cdegen vss 2f
Cw_trim_a trim_a vss 2f
.ends bias
