* bench pixel and column line

* 4T pixel on vpix
* The photodiode is a charge source on pd: the bench pulls its photocharge out of pd while TX is high.
.subckt pixel col sel rst tx pd vpix vss
* reset device, gate pumped to 5.0 V for a near-hard reset, smallest 5 V device for little
* feedthrough onto fd
XMRST vpix rst fd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* transfer gate, smallest 5 V device for little channel charge on fd
* Its source is the pinned photodiode, not an n+ diffusion, so it has no junction of its own. With
* one, pd leaked down between rows and each transfer refilled it from fd.
XMTX fd tx pd vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0 pd=1.58 ps=0
* source follower, 4 um by 2 um to cut its 1/f noise, the largest share of the read noise
XMSF vpix fd sf vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* row select, 1.5 um for about 70 mV of drop at 15 uA
XMSEL sf sel col vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
* floating diffusion, 0.2 pF
* The junctions of its two devices leak about 15 fA at 105 C. On 0.2 pF that drifts a dark row by
* under 0.2 mV at the column between the two CDS samples.
XCfd fd vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* wire
Cfd fd vss 1f
Cpd pd vss 0.1f
Csf sf vss 1f
.ends pixel

* column line, 2 pF of MIM (31.6 um square at 2 fF/um2)
.subckt column_line col vss
XCcol col vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
.ends column_line
