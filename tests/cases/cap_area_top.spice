* capacitor area test top

.subckt cap_area_top in out bias vss

* block placed twice
Xone in mid vss cap_area_block
Xtwo mid out vss cap_area_block

* drain and source tied by this level only
Xtied vss bias vss cap_area_tied
Xloose vss bias out cap_area_tied

* own MIM and wire
XCtop out vss sky130_fd_pr__cap_mim_m3_1 w=4 l=2.5
Cw_out out vss 10f
.ends cap_area_top

.subckt cap_area_tied drain gate source
XMt drain gate source drain sky130_fd_pr__pfet_01v8 w=1
+ l=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cap_area_tied
