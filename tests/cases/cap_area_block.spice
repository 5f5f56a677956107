* capacitor area test block

.subckt cap_area_block in out vss

* MIM, 50 um2
XCin in out sky130_fd_pr__cap_mim_m3_1 w=10 l=5

* MOS capacitor, 6 um2
XMcap vss in vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplifier device and load, not capacitors
XMamp out in vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRload vdd out vss sky130_fd_pr__res_high_po_0p35 l=20
Cw_in in vss 5f
.ends cap_area_block
