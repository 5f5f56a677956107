* capacitor area test, garbled size

.subckt cap_area_garbled in out vss
XCin in out sky130_fd_pr__cap_mim_m3_1 w=11,03 l=11.03
.ends cap_area_garbled
