* column current sink and calibration gate

.subckt column_sink col vcal phi_cal phi_cal_b phi_bs pd vbn vbc vpix vss

* cascode, six units of the bias stack, long for output resistance at -40 C
* Its gate, not the current device's, is pulled to vss while phi_cal is high, so the held
* gate below keeps its charge through calibration rows.
XMc1 col cgate drain vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMc2 col cgate drain vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMc3 col cgate drain vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMc4 col cgate drain vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMc5 col cgate drain vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMc6 col cgate drain vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* current device, six units of the bias stack's one, so the sink carries 15 uA
* The pixel follower's transconductance sets how fast the column recovers from the charge
* transfer, and 10 uA left the gain-8 step settling in 0.89 us at ss_cold.
XMs1 drain sink degen vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMs2 drain sink degen vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMs3 drain sink degen vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMs4 drain sink degen vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMs5 drain sink degen vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMs6 drain sink degen vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode gate, on vbc or held at vss, minimum devices because they only swing the cascode gates
XMgs vbc phi_cal_b cgate vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMgo cgate phi_cal vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* degeneration, 0.3 V at 15 uA
* Its thermal noise reaches the column through the pixel follower, so it is made as large as the
* column's headroom allows at full scale. The bias stack carries six times this resistor.
XRd degen vss vss sky130_fd_pr__res_high_po_0p35 l=20

* sink gate sampled once a row
* The gate takes vbn while phi_bs is high, at the end of the row, and holds it through both CDS
* samples, so the bias block's noise is frozen and cancels. A filter would pass it below its pole.
* Minimum switch, long for little leakage from the held gate.
XMbs vbn phi_bs sink vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* standby, sink and cascode gates to vss
* Long like the sample switch, because it holds the sampled gate's leakage down at 105 C.
XMoffs sink pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMoffc cgate pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold capacitor, thin-oxide gate in inversion at about 1.2 V, 0.2 pF beside the sink's own gates
XMch vss sink vss vss sky130_fd_pr__nfet_01v8 w=5 l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* calibration gate, wide because both halves are weak near 1.35 V at the slow corner
XMtn col phi_cal vcal vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtp col phi_cal_b vcal vpix sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* wire
Cw_drain drain vss 2f
Cw_degen degen vss 2f
Cw_sink sink vss 2f
Cw_vbn vbn vss 2f
Cw_cgate cgate vss 2f
.ends column_sink
