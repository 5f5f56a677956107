* capacitor array without its feedback unit
.subckt cds_array col sum out phi_s phi_s_b phi_r phi_az phi_g g8 vdd vss vpix
X1 sum top sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X10 sum p7 sky130_fd_pr__cap_mim_m3_1 w=10 l=70
.ends cds_array
