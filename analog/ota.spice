* two-stage Miller OTA

.subckt ota inp inn out ib vdd vss

* bias reference, 5 uA from ib
XMB0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 6.5 units: 30 uA for the pair and 2.5 uA from the cascode bias
* Wide for 0.14 V of headroom under the pair at ss_cold.
XMT tail ib vss vss sky130_fd_pr__nfet_01v8 w=13 l=1 ad=3.77 as=3.77 pd=26.58 ps=26.58

* input pair, wide for gm/Id near 20, short for a small input capacitance
XM1 d1 inn tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2 d2 inp tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascodes, sized as the pair so that the bias replica tracks it
XM3 c1 vcas d1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM4 n1 vcas d2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror load, 2 um for an Early voltage near 50 V
XM5 c1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM6 n1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* cascode gate bias, 2.5 uA through a pair-density diode and 67 um of poly
* The gate sits a V_GS plus I*R above the tail, so the pair keeps 0.12 to 0.23 V of V_DS over
* the corners, and I*R holds because the bias current follows 1/R. Feed it from its own
* mirror: taken from the load diode, it let the OTA rest with no current when the inverting
* input started low.
XMB1 pb ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP0A pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP0B pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCB vcas pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCD vcas vcas rc vss sky130_fd_pr__nfet_01v8_lvt w=3.33 l=0.5 ad=0.97 as=0.97 pd=7.24 ps=7.24
* The drawn resistor is four 16.8 um segments, 70.7 kOhm with their ends at tt.
XRC rc tail vss sky130_fd_pr__res_high_po_0p35 l=67.2

* output stage, about 85 uA
* Standard-threshold PMOS for its output resistance at 0.31 V of V_SD (1.40 V out at 1.71 V).
XM7 out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM8 out ib vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58

* Miller capacitor, 1 pF, for 30 MHz at ss_cold
XCC nz out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* nulling resistor, about 5 kOhm
* Set near 5/gm of the output stage, which puts a left-half-plane zero near the output pole
* of the reset load (2.4 pF). At 3.7 kOhm the reset loop kept only 44 degrees at ff_hot.
XRZ n1 nz vss sky130_fd_pr__res_high_po_1p41 l=22

.ends ota
