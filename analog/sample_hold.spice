* sample and hold

.subckt sample_hold in vhr vsh vped phi_sh phi_shd g8 out out_ref gain8 ib vdd vss

* sample phase buffers
XIsb1 sh_b phi_sh vdd vss sample_hold_inverter
XIsb2 sh sh_b vdd vss sample_hold_inverter

* far-plate break before make
* Each enable waits for the other side's gate to be off, seen through two slow inverters, so
* the two far-plate switches never conduct together.
XIdb1 shd_b phi_shd vdd vss sample_hold_inverter
XNin track_x shd_b ref_late vdd vss sample_hold_nor
XIin1 in_on_b track_x vdd vss sample_hold_inverter
XIin2 in_on in_on_b vdd vss sample_hold_inverter
XNref ref_on phi_shd in_late vdd vss sample_hold_nor
XDin in_late in_on vdd vss sample_hold_delay
XDref ref_late ref_on vdd vss sample_hold_delay

* far plate to in, lvt gate for 0.72 to 1.40 V at 1.71 V
XMfin in in_on plate vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfip in in_on_b plate vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* far plate to vhr, a quiet level of its own
* vref is kicked when the next row's reset starts inside the read window, so the held plate
* must not sit on it.
XMfref vhr ref_on plate vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold capacitor, 0.42 pF, bottom plate on the driven far plate
* The held gate and the replica gate take equal capacitors, and both pairs together must fit the
* column's capacitor area, so C_H and Catt are 0.70 of the area they had with an RC replica. 2.5 pA
* of leakage at ff_hot moves the held gate by under 40 uV over the read window, and the replica
* gate leaks alike.
XCh gate plate sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
* attenuation capacitor, sets the gain near 0.80 with the gate parasitics
* With vsh 1.0 V under vdd, a railed out_cds then leaves the held gate above -0.1 V.
XCatt gate vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7

* gate to vsh, standard-threshold and long so the held gate leaks little at 105 C
XMgate vsh sh gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* replica gate, sampled from vped at phi_sh
* Switch, capacitors and plate copy the held side, so that a move of vdd, vsh, vped or vhr after
* the hold, the switch's charge and the gate's leakage reach out and out_ref alike.
XMgater vped sh pedgate vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XChr pedgate plate_ref sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
XCattr pedgate vss sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7

* replica far plate, on vhr through a copy of XMfref
* Its gate is tied to vdd, where ref_on sits through the hold. The two off devices copy the track
* switches' junctions and overlap from the plate to in.
XMfrr vhr vdd plate_ref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfrn in vss plate_ref vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMfrp in vdd plate_ref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bias mirror, 5 uA in from ib, 2.5 uA into the load diode
XMnd1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnd2 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnm pload ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpd pload pload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* follower loads, seven units of the diode each, 17.5 uA
* The current is set by the ADC bus. A bus left near 0.3 V by the previous column cuts the
* follower off, and the load alone must then slew 1.5 pF back up by up to 1.1 V. With four units
* out_ref - out took 430 ns at ss_cold to come within 73 uV.
* 10 um wide so that the loads stay saturated with 0.25 V across them at ss and -40 C. At 5 um the
* S/H gain rose by 0.6% from the dark end to full scale at 1.71 V with low resistors and capacitors.
* Keep L at 1 um. The load drains kick pload when the output steps at hold, and with 2 um
* the slower line left 130 uV of error at 5.8 us at the slow corner.
XMlm1 out pload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMlm2 out pload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMlm3 out pload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMlm4 out pload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMlm5 out pload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMlm6 out pload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMlm7 out pload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMlr1 out_ref pload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMlr2 out_ref pload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMlr3 out_ref pload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMlr4 out_ref pload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMlr5 out_ref pload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMlr6 out_ref pload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMlr7 out_ref pload vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* main follower, well on source, L of 1 um for output resistance, wide for a low V_SG
XMf1 vss gate out out sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMf2 vss gate out out sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* replica follower on the sampled vped, equal to the main one
* Equal currents into equal bus loads make both outputs answer a bias or supply disturbance
* alike. With a replica at a third of the current, the end of a calibration row moved
* out_ref - out by 88 uV inside the read window.
XMfr1 vss pedgate out_ref out_ref sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMfr2 vss pedgate out_ref out_ref sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* gain bit latch, transparent while phi_sh is high
XMgn g8 sh bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMgp g8 sh_b bit vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIl1 bit_b bit vdd vss sample_hold_inverter
XIl2 keep bit_b vdd vss sample_hold_inverter
XMkn keep sh_b bit vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMkp keep sh bit vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIl3 gain8 bit_b vdd vss sample_hold_inverter

* wire
Cw_gate gate vss 3f
Cw_plate plate vss 5f
Cw_out out vss 5f
Cw_ref out_ref vss 5f
Cw_pedgate pedgate vss 3f
Cw_plate_ref plate_ref vss 5f
Cw_pload pload vss 2f
.ends sample_hold

* minimum inverter
.subckt sample_hold_inverter y a vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends sample_hold_inverter

* two-input nor
.subckt sample_hold_nor y a b vdd vss
XMna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends sample_hold_nor

* two slow inverters in series
.subckt sample_hold_delay y a vdd vss
XMn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends sample_hold_delay
