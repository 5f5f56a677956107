* column current sink and calibration gate

.subckt column_sink col vcal phi_cal phi_cal_b vbn vbc vpix vss

* cascode, four units of the bias stack, long for output resistance at -40 C
XMc1 col vbc drain vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMc2 col vbc drain vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMc3 col vbc drain vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMc4 col vbc drain vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* current device, four units of the bias stack, small gate to limit the charge taken from vbn
XMs1 drain sink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMs2 drain sink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMs3 drain sink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMs4 drain sink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* sink gate, on vbn or held at vss
* Pull only the local gate down, because vbn is shared with the other columns.
XMgs vbn phi_cal_b sink vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMgo sink phi_cal vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* calibration gate, wide because both halves are weak near 1.35 V at the slow corner
XMtn col phi_cal vcal vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMtp col phi_cal_b vcal vpix sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* wire
Cw_drain drain vss 2f
Cw_sink sink vss 2f
.ends column_sink
