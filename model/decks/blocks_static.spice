* OTA open loop and array capacitance

.include benches/pixel.spice

* supplies
Vdd vdd 0 {vdd}
Vpix vpix 0 {vpix}

* Mismatch draws follow instance order, so the column's devices come first in the column run's
* order (pixel, line, bias, comparator, S/H, OTA, array) and this column's OTA and array draw their
* own mismatch. Blocks not under test are parked at 0 V.
Xpixel 0 0 0 0 0 0 0 pixel
Xline 0 0 column_line
Xbias vbn vbc ib_ota ib_cmp ib_sh 0 vdd 0 vdd 0 bias
Xcmp 0 0 0 0 0 0 0 0 0 0 0 comparator
Xsh 0 0 0 0 0 0 0 0 0 0 0 0 0 sample_hold

* OTA with its loop closed at DC only, through 1 GOhm onto 1 F, so that the output rests on vref
* plus offset and the input is grounded for AC from well below 1 Hz
Vref vref_d 0 dc 0.75 ac 1
Rref vref_d vref 1k
Xloop vref sum out ib_ota vdd 0 ota
Rloop out sum 1G
Cloop sum 0 1
* 1 pF stands for the array's output plates and the S/H input that out_cds drives
Cload out 0 1p

* array with its switches held, each terminal on a source
* phi_s and phi_g high, phi_r and phi_az low: at gain 8 the 7C's output plate is shorted onto the
* summing node, at gain 1 it is switched to out.
Vacol acol 0 dc 1.6 ac 0
Vasum asum 0 dc 0.75 ac 0
Vaout aout 0 dc 0.75 ac 0
Vaphis aphis 0 {vpix}
Vaphig aphig 0 {vdd}
Vag8 ag8 0 {vdd}
Xarray acol asum aout aphis 0 0 0 aphig ag8 vdd 0 vpix cds_array

* bias outputs of the S/H and comparator end in diodes like the blocks they feed
XMls ib_sh ib_sh 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlc ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second OTA for the swing, open loop, input offset from a second source
* The inputs sit 20 mV apart either way, so out rails at both ends of the sweep.
Vin_p inp_d 0 0.75
Vin_d inn_d inp_d 0
Rin_p inp_d inp_open 1k
Rin_n inn_d inn_open 1k
Xopen inp_open inn_open out_open ib_open vdd 0 ota
Xbias_open vbn_o vbc_o ib_open ib_cmp_o ib_sh_o 0 vdd 0 vdd 0 bias
XMlc_o ib_cmp_o ib_cmp_o 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMls_o ib_sh_o ib_sh_o 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cload_open out_open 0 1p

* third OTA with its inputs and output held, for the coupling from its output onto its inverting
* input, which adds to the feedback capacitance in the column
Vcp inp_c 0 0.75
Vcn inn_c 0 dc 0.75 ac 0
Vco out_c 0 dc 0.75 ac 0
Xcouple inp_c inn_c out_c ib_c vdd 0 ota
Xbias_c vbn_c vbc_c ib_c ib_cmp_c ib_sh_c 0 vdd 0 vdd 0 bias
XMlc_c ib_cmp_c ib_cmp_c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMls_c ib_sh_c ib_sh_c 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
* OTA gain at 1 Hz
ac lin 1 1 1
let a0 = abs(v(out))
echo "ota_a0 = $&a0"

* summing-node capacitance at each gain, from the current into the held summing node at 10 kHz
alter @vref[acmag] = 0
foreach gain 8 1
  if $gain = 1
    alter vag8 = 0
  end
  alter @vasum[acmag] = 0
  alter @vacol[acmag] = 1
  ac lin 1 1e4 1e4
  let c = abs(imag(i(vasum)))/(2*pi*1e4)
  echo "array_cin$gain = $&c"
  alter @vacol[acmag] = 0
  alter @vaout[acmag] = 1
  ac lin 1 1e4 1e4
  let c = abs(imag(i(vasum)))/(2*pi*1e4)
  echo "array_cf$gain = $&c"
  alter @vaout[acmag] = 0
  alter @vasum[acmag] = 1
  ac lin 1 1e4 1e4
  let c = abs(imag(i(vasum)))/(2*pi*1e4)
  echo "array_ctotal$gain = $&c"
end

* OTA output onto its inverting input at 10 kHz
alter @vasum[acmag] = 0
alter @vco[acmag] = 1
ac lin 1 1e4 1e4
let c = abs(imag(i(vcn)))/(2*pi*1e4)
echo "ota_feedback_f = $&c"

* swing
dc Vin_d -0.02 0.02 0.04
let high = vecmax(v(out_open))
let low = vecmin(v(out_open))
echo "ota_out_high_v = $&high"
echo "ota_out_low_v = $&low"
quit 0
.endc
.end
