* gain decision comparator

.subckt comparator col vref vthr phi_az clk force_g1 force_g8 g8 ib vdd vss

* bias mirror, 5 uA in and 8 uA to the preamplifier
* 5 and 8 um at 2 um length, long so that the ratio holds over corners
XMB0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB1 tail ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input attenuators
* 135 fF in series and 135 fF to vss on each side pass 0.45 of the column step to the pair. In
* overrange the column falls by up to 1.5 V from its reset level, and at full coupling that drove
* inp below ground. Bottom plates are on the driven side and on vss.
XCAP inp col sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCAN inn thr sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCSP inp vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCSN inn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* threshold plate, vref in auto-zero and vthr at the decision
* minimum nfets, which pass 0.69 to 0.75 V with over 0.9 V of gate drive
XMSR vref az_d thr vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMST vthr az_db thr vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* preamplifier pair
* 6 x 0.5 um lvt, in weak inversion at 4 uA for the most gm a microamp
XM1 outm inp tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* preamplifier loads
* 200 kOhm of poly for a gain near 14. The bias current goes as 1/R, so the drop and the gain
* hold over corners.
XRLM vdd outm vss sky130_fd_pr__res_high_po w=0.35 l=200
XRLP vdd outp vss sky130_fd_pr__res_high_po w=0.35 l=200

* auto-zero switches, each input tied to its own drain
* minimum pfets, because the inputs sit at 0.9 to 1.1 V, where an nfet would barely conduct
XMAZM outm az_b inp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAZP outp az_b inn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* auto-zero phases
* The switches open on az_b first. The threshold plate leaves vref three gates later, through
* 1 um long inverters, so its step is never shared with the drains.
XMA1N az_b phi_az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA1P az_b phi_az vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA2N az_1 az_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA2P az_1 az_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA3N az_2 az_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA3P az_2 az_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA4N az_d az_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA4P az_d az_2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA5N az_db az_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMA5P az_db az_d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* strobe buffer
* a small first stage to square the 2 ns edge, then 3 um pfet for the tail and four resets
XMC1N clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC1P clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2N clk_i clk_b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMC2P clk_i clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* StrongARM input pair
* 4 x 0.3 um for an offset near 4 mV, a fraction of a mV once divided by the preamplifier
XMS1 dm outp stail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS2 dp outm stail vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* StrongARM tail
* as wide as the pair, so that it never limits the first discharge
XMST0 stail clk_i vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* StrongARM cross-coupled pair
* minimum length for fast regeneration, pfets twice the nfets
XMS3 latm latp dm vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 latp latm dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS5 latm latp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS6 latp latm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* StrongARM reset to vdd while clk is low
* 0.5 um, enough to recharge every node within 2 ns
XMR1 latm clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR2 latp clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR3 dm clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMR4 dp clk_i vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* StrongARM output detectors
* Both outputs dip together at the start of evaluation, which set a NAND latch the wrong way for
* a fraction of a ns. These inverters are skewed low (1 um nfet against a 0.42 x 0.5 um pfet), so
* only the output that falls to near vss reaches the latch.
XMDMN sm latm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDMP sm latm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDPN sp latp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDPP sp latp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR latch of two NOR gates, sm high sets q
* minimum nfets, series pfets at twice their width
XMQ1N q sp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQ2N q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQ1P q sp qp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQ2P qp1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQB1N qb sm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQB2N qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMQB1P qb sm qbp1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQB2P qbp1 q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* override, set = NOR(q, force_g8)
* 0.5 um nfets, series pfets three times as wide
XMO1N set q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMO2N set force_g8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMO1P set q on1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMO2P on1 force_g8 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* output, g8 = NOR(set, force_g1), so force_g1 wins when both are high
* 1 um nfets and 3 um series pfets to drive the switch logic of the CDS amplifier and the S/H
XMG1N g8 set vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG2N g8 force_g1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMG1P g8 set gn1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMG2P gn1 force_g1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire
Cw_inp inp vss 2f
Cw_inn inn vss 2f
Cw_thr thr vss 2f
Cw_outm outm vss 3f
Cw_outp outp vss 3f
Cw_tail tail vss 2f
Cw_dm dm vss 1f
Cw_dp dp vss 1f
Cw_latm latm vss 2f
Cw_latp latp vss 2f
Cw_clk clk_i vss 3f
Cw_azb az_b vss 2f
Cw_sm sm vss 1f
Cw_sp sp vss 1f
Cw_q q vss 1f
Cw_qb qb vss 1f
Cw_g8 g8 vss 2f
.ends comparator
