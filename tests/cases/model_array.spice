* capacitor array with known nets for the model's network fit
.subckt cds_array col sum out phi_s phi_s_b phi_r phi_az phi_g g8 vdd vss vpix
X1 sum top sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X2 sum top sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X3 top sum sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X4 sum top sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 sum top sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X6 sum top sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X7 sum top sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X8 sum top sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X9 sum out sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X10 sum p7 sky130_fd_pr__cap_mim_m3_1 w=10
+ l=70
X11 vss vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C1 sum top 80f
C2 out sum 10f
C3 p7 out 2f
C4 sum vss 50f
C5 phi_r sum 0.5f
C6 col vss 1p
.ends cds_array
