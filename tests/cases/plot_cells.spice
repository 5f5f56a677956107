* The cells of bench settle
* bias
.subckt bias vbn vbc ib_ota ib_cmp ib_sh vdd vss
.ends bias
* ota, extracted by Magic
.subckt ota inp inn out ib vdd vss
.ends ota
* cds_array, extracted by Magic
.subckt cds_array col sum out phi_s phi_s_b phi_r phi_az phi_g g8 vdd vss vpix
.ends cds_array
