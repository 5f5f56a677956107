* S/H DC transfer

.include benches/pixel.spice

* supplies
Vdd vdd 0 {vdd}

* levels through 1 kOhm, as the row driver sets them
Vref_src ref_src 0 0.75
Rref ref_src vref 1k
Vhr_src hr_src 0 0.75
Rhr hr_src vhr 1k
Vsh_src sh_src 0 {vdd-1.0}
Rsh sh_src vsh 1k
Vped_src ped_src 0 {vdd-1.0+0.028}
Rped ped_src vped 1k

* row phases, 8 us rows, 2 ns edges through 1 kOhm
Vphi_sh sh_drive 0 pulse(0 {vdd} 4.2u 2n 2n 1.398u 8u)
Rphi_sh sh_drive phi_sh 1k
Vphi_shd shd_drive 0 pulse(0 {vdd} 4.2u 2n 2n 1.448u 8u)
Rphi_shd shd_drive phi_shd 1k
Vg8 g8_drive 0 {vdd}
Rg8 g8_drive g8 1k

* stand-in for out_cds, one level a row above vref, back on vref from 0.2 us of the next row
Vin in_drive 0 pwl(0 0.75
+ 4.3u 0.75 4.5u 0.75 8.2u 0.75 8.3u 0.75
+ 12.3u 0.75 12.5u 1.35 16.2u 1.35 16.3u 0.75
+ 20.3u 0.75 20.5u 0.73 24.2u 0.73 24.3u 0.75
+ 28.3u 0.75 28.5u 1.30 32.2u 1.30 32.3u 0.75
+ 36.3u 0.75 36.5u 0.80 40.2u 0.80 40.3u 0.75
+ 44.3u 0.75 44.5u 1.20 48.2u 1.20 48.3u 0.75
+ 52.3u 0.75 52.5u 0.90 56.2u 0.90 56.3u 0.75
+ 60.3u 0.75 60.5u 1.10 64.2u 1.10 64.3u 0.75
+ 68.3u 0.75 68.5u 1.00 72.2u 1.00 72.3u 0.75
+ 76.3u 0.75 76.5u 0.85 80.2u 0.85 80.3u 0.75
+ 84.3u 0.75 84.5u 1.05 88.2u 1.05 88.3u 0.75)
Rin in_drive in 1k

* Mismatch draws follow instance order, so the column's devices come first in the column run's
* order (pixel, line, bias, comparator, S/H) and this column's S/H draws its own mismatch. The
* comparator is parked at 0 V.
Xpixel 0 0 0 0 0 0 0 pixel
Xline 0 0 column_line
Xbias vbn vbc ib_ota ib_cmp ib_sh 0 vdd 0 vdd 0 bias
Xcmp 0 0 0 0 0 0 0 0 0 0 0 comparator
Xsh in vhr vsh vped phi_sh phi_shd g8 out out_ref gain8 ib_sh vdd 0 sample_hold

* bias outputs of the OTA and comparator end in diodes like the blocks they feed, then the bus loads
XMlo ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlc ib_cmp ib_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCbus out 0 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XCbusref out_ref 0 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

.save v(in) v(vref) v(out) v(out_ref)

.control
tran 5n 92.2u 0 20n

* input against vref at the sample, held output over the read window of each row
let held_output = v(out_ref) - v(out)
let k = 0
while k < 11
  let tsample = 8u*k + 5.59u
  let tstart = 8u*k + 5.8u
  let tstop = 8u*k + 12.2u
  unlet level reference held
  meas tran level find v(in) at=$&tsample
  meas tran reference find v(vref) at=$&tsample
  meas tran held avg held_output from=$&tstart to=$&tstop
  let x = level - reference
  echo "sh_point = $&x $&held"
  let k = k + 1
end
quit 0
.endc
.end
