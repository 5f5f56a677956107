* switched-capacitor CDS amplifier

.subckt cds_amp col vref phi_s phi_s_b phi_r phi_az phi_g g8 out ib vdd vss vpix
XOTA vref sum out ib vdd vss ota
XARRAY col sum out phi_s phi_s_b phi_r phi_az phi_g g8 vdd vss vpix cds_array
.ends cds_amp
