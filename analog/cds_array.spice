* CDS capacitor array and switches

* The OTA output and the summing node are ports so that the loop-gain bench can break
* the loop between them.
.subckt cds_array col sum out phi_s phi_s_b phi_r phi_az phi_g g8 vdd vss vpix

* column switch, under 1.9 kOhm from 0.75 to 1.95 V at every corner
* The NMOS alone carries the middle of the range at ss_cold, where the PMOS is off near 1.46 V.
XSN col phi_s top vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XSP col phi_s_b top vpix sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input capacitor, eight units, bottom plates on the column side
* 10 um units of about 205 fF keep the array under 1,600 um2 and load the column less while it
* recovers from the charge transfer.
XCIN1 sum top sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN2 sum top sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN3 sum top sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN4 sum top sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN5 sum top sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN6 sum top sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN7 sum top sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCIN8 sum top sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* feedback C
XCF sum out sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* feedback 7C, output plate on p7
XC7A sum p7 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC7B sum p7 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC7C sum p7 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC7D sum p7 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC7E sum p7 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC7F sum p7 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC7G sum p7 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* OTA reset, small because 1/8 of its charge stays in the result
XRN sum phi_r out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* 7C to output, under 1.7 kOhm from 0.72 to 1.40 V
* The lvt pair is needed at 1.71 V, where standard devices leave mid-range open. Its charge
* lands on the summing node when phi_az falls, at both gains, and sets most of the offset.
XON p7r on out vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XOP p7r on_b out vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* 7C series resistor
* 50 kOhm in series band-limits the OTA noise that 7C freezes when it is parked to near
* 1.8 MHz. It costs gain 1 a time constant of 90 ns, which settles long before phi_sh falls.
XR7 p7 p7r vss sky130_fd_pr__res_high_po_0p35 l=50

* 7C shorted onto the summing node, minimum size because its charge at phi_g reaches gain 1 alone
XSH p7 sh sum vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* enable = phi_az or (phi_g and not g8), minimum gates
XG8N g8_b g8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG8P g8_b g8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XAZN az_b phi_az vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XAZP az_b phi_az vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA1N g1_b phi_g a1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA2N a1 g8_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA1P g1_b phi_g vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XA2P g1_b g8_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XE1N en az_b e1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XE2N e1 g1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XE1P en az_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XE2P en g1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XEIN en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEIP en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* break before make
* Each side waits for the other's delayed gate to fall, so the output plate of 7C never
* touches out_cds and the summing node at once. NOR pull-ups are doubled for the stack.
XONA1 on_r en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XONA2 on_r sh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XONA3 on_r en_b o1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XONA4 o1 sh vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XSHA1 sh_r en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSHA2 sh_r on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSHA3 sh_r en s1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XSHA4 s1 on vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* switch drivers, twice minimum for the gates of the 7C pair
XOB1N on_b on_r vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOB1P on_b on_r vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOB2N on on_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOB2P on on_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSB1N sh_b sh_r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSB1P sh_b sh_r vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSB2N sh sh_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSB2P sh sh_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends cds_array
