* OTA loop gain in the gain-8, gain-1 and reset configurations

.include benches/pixel.spice

.param inject = 0

* One configuration with its phases held. The loop is broken at the OTA output by a
* Tian probe (vprobe, iprobe), and 1 GOhm gives the floating summing node its DC level.
.subckt loop_config vdd vpix vss params: reset=0 transfer=0 high_gain=0

* levels and phases through 1 kOhm
Vref vref_d vss 0.75
Vphis phi_s_d vss {vpix}
Vphisb phi_s_b_d vss 0
Vphir phi_r_d vss {reset*vdd}
Vphiaz phi_az_d vss {reset*vdd}
Vphig phi_g_d vss {transfer*vdd}
Vg8 g8_d vss {high_gain*vdd}
Rref vref_d vref 1k
Rphis phi_s_d phi_s 1k
Rphisb phi_s_b_d phi_s_b 1k
Rphir phi_r_d phi_r 1k
Rphiaz phi_az_d phi_az 1k
Rphig phi_g_d phi_g 1k
Rg8 g8_d g8 1k

* bias, with the comparator's reference input as a diode load
Xbias vbn vbc ib ib_cmp ib_sh vss vdd vss vdd vss bias
XMcmp ib_cmp ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pixel on its reset level, column line, sink stand-in
Vsel sel_d vss {vpix}
Vrst rst_d vss 5.0
Vtx tx_d vss 0
Rsel sel_d sel 1k
Rrst rst_d rst 1k
Rtx tx_d tx 1k
Xpixel col sel rst tx pd vpix vss pixel
Xline col vss column_line
Vcal vcal_d vss 1.6
Rcal vcal_d vcal 1k
Vphical phi_cal_d vss 0
Vphicalb phi_cal_b_d vss {vpix}
Rphical phi_cal_d phi_cal 1k
Rphicalb phi_cal_b_d phi_cal_b 1k
Vphibs phi_bs_d vss 0
Rphibs phi_bs_d phi_bs 1k
Xsink col vcal phi_cal phi_cal_b phi_bs vss vbn vbc vpix vss column_sink
Rsinkgate vbn xsink.sink 1g

* amplifier with the loop broken at the OTA output
XOTA vref sum a ib vdd vss ota
Vprobe b a dc 0 ac {1-inject}
Iprobe vss b dc 0 ac {inject}
XARRAY col sum b phi_s phi_s_b phi_r phi_az phi_g g8 vdd vss vpix cds_array
Rdc sum b 1e9

* S/H tracking in the transfer, holding in the reset, with its bus loads
Vvsh vsh_d vss {vdd-1.0}
Vvhr vhr_d vss 0.75
Rvhr vhr_d vhr 1k
Vvped vped_d vss {vdd-1.0+0.028}
Vphish phi_sh_d vss {transfer*vdd}
Rvsh vsh_d vsh 1k
Rvped vped_d vped 1k
Rphish phi_sh_d phi_sh 1k
Xsh b vhr vsh vped phi_sh phi_sh g8 out out_ref gain8 ib_sh vdd vss sample_hold
XCbus out vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XCbusref out_ref vss sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
.ends loop_config

* Open-loop OTA with its output held at a level by a slow DC loop, loaded by the
* gain-8 load (1 pF of C_H and C in series with Cin).
.subckt open_loop vdd vss params: level=0.75
Vref vref_d vss 0.75 ac 1
Rref vref_d vref 1k
Xbias vbn vbc ib ib_cmp ib_sh vss vdd vss vdd vss bias
XMcmp ib_cmp ib_cmp vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMsh ib_sh ib_sh vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XOTA vref inn out ib vdd vss ota
Vlevel out shifted {level-0.75}
Rhold shifted inn 1e9
Chold inn vss 1
XCload out vss sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85
.ends open_loop

Vdd vdd 0 {vdd}
Vpix vpix 0 {vpix}
Xlow vdd 0 open_loop level=0.72
Xhigh vdd 0 open_loop level=1.40
Xg8 vdd vpix 0 loop_config transfer=1 high_gain=1
Xg1 vdd vpix 0 loop_config transfer=1 high_gain=0
Xrs vdd vpix 0 loop_config reset=1

.control
* voltage injection
ac dec 20 1 1g
let tv8 = -v(xg8.a)/v(xg8.b)
let tv1 = -v(xg1.a)/v(xg1.b)
let tvr = -v(xrs.a)/v(xrs.b)
let alow = v(xlow.out)/v(xlow.vref)
let ahigh = v(xhigh.out)/v(xhigh.vref)
let voltage = 1

* current injection
alterparam inject=1
reset
ac dec 20 1 1g
let ti8 = i(v.xg8.vprobe)/(1-i(v.xg8.vprobe))
let ti1 = i(v.xg1.vprobe)/(1-i(v.xg1.vprobe))
let tir = i(v.xrs.vprobe)/(1-i(v.xrs.vprobe))

* combine the two runs
let t8 = (ac1.tv8*ti8 - 1)/(ac1.tv8 + ti8 + 2)
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let tr = (ac1.tvr*tir - 1)/(ac1.tvr + tir + 2)
let mag8 = db(t8)
let mag1 = db(t1)
let magr = db(tr)
let ph8 = 180/pi*cph(t8)
let ph1 = 180/pi*cph(t1)
let phr = 180/pi*cph(tr)
let maglow = db(ac1.alow)
let maghigh = db(ac1.ahigh)

meas ac f8 when mag8=0
meas ac f1 when mag1=0
meas ac fr when magr=0
meas ac fa when maglow=0
meas ac p8 find ph8 when mag8=0
meas ac p1 find ph1 when mag1=0
meas ac pr find phr when magr=0
meas ac a0low find maglow at=1
meas ac a0high find maghigh at=1
let a0 = min(a0low, a0high)

let pm8 = 180 + p8
let pm1 = 180 + p1
let pmr = 180 + pr
let f8m = f8/1e6
let f1m = f1/1e6
let frm = fr/1e6
let fam = fa/1e6
echo "pm_gain8_deg = $&pm8"
echo "pm_gain1_deg = $&pm1"
echo "pm_reset_deg = $&pmr"
echo "fc_gain8_mhz = $&f8m"
echo "fc_gain1_mhz = $&f1m"
echo "fc_reset_mhz = $&frm"
echo "ugf_ota_mhz = $&fam"
echo "a0_ota_db = $&a0"
.endc
.end
