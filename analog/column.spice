* alder-column column

.include analog/cds_amp.spice

.subckt column col vcal phi_cal phi_cal_b phi_bs phi_s phi_s_b phi_r phi_az phi_g clk force_g1
+ force_g8 phi_sh phi_shd vref vthr vhr vsh vped out_cds g8 out out_ref gain8 pd trim1 trim0 vdd vss vpix

* Mismatch draws follow instance order, so the model's block runs keep this order: bias,
* comparator, S/H, CDS amplifier, sink.

* bias and gain decision
Xbias vbn vbc ib_ota ib_cmp ib_sh pd trim1 trim0 vdd vss bias
Xcmp col vref vthr phi_az clk force_g1 force_g8 g8 ib_cmp vdd vss comparator

* sample and hold with gain bit
Xsh out_cds vhr vsh vped phi_sh phi_shd g8 out out_ref gain8 ib_sh vdd vss sample_hold

* CDS amplifier
Xcds col vref phi_s phi_s_b phi_r phi_az phi_g g8 out_cds ib_ota vdd vss vpix cds_amp

* column sink
Xsink col vcal phi_cal phi_cal_b phi_bs pd vbn vbc vpix vss column_sink

* wire
Cw_col col vss 20f
Cw_out out_cds vss 10f
Cw_g8 g8 vss 5f
.ends column
