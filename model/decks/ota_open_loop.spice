* OTA open-loop gain and output swing

* supplies and bias, the other bias outputs ending in diodes like the blocks they feed
Vdd vdd 0 {vdd}
Xbias vbn vbc ib_ota ib_cmp ib_sh 0 vdd 0 vdd 0 bias
XMlc ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMls ib_sh ib_sh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference through 1 kOhm
Vref vref_d 0 dc 0.75 ac 1
Rref vref_d vref 1k

* loop closed at DC only, through 1 GOhm onto 1 F, so that the output rests on vref plus offset
* and the input is grounded for AC from well below 1 Hz
Xloop vref sum out ib_ota vdd 0 ota
Rloop out sum 1G
Cloop sum 0 1
* 1 pF stands for the array's output plates and the S/H input that out_cds drives
Cload out 0 1p

* open loop for the swing, input offset from a second source
* The inputs sit 20 mV apart at most, so out rails at both ends of the sweep.
Vin_p inp_d 0 0.75
Vin_d inn_d inp_d 0
Rin_p inp_d inp_open 1k
Rin_n inn_d inn_open 1k
Xopen inp_open inn_open out_open ib_open vdd 0 ota
Xbias_open vbn_o vbc_o ib_open ib_cmp_o ib_sh_o 0 vdd 0 vdd 0 bias
XMlc_o ib_cmp_o ib_cmp_o 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMls_o ib_sh_o ib_sh_o 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cload_open out_open 0 1p

* one capacitor unit of the array, for its value at this corner
Vunit unit 0 dc 0 ac 1
XCunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.control
op
let offset = v(out) - v(vref)
echo "ota_offset_v = $&offset"
ac lin 1 1 1
let a0 = abs(v(out))
echo "ota_a0 = $&a0"
let unit_f = abs(i(Vunit))/(2*pi)
echo "unit_f = $&unit_f"
dc Vin_d -0.02 0.02 0.002
let high = vecmax(v(out_open))
let low = vecmin(v(out_open))
echo "ota_out_high_v = $&high"
echo "ota_out_low_v = $&low"
quit 0
.endc
.end
