* column from a stepped source at forced gain

* A PWL source through 5 kOhm stands in for the pixel, so that the steps are exact and no charge
* from the photodiode's start-up level or droop of the floating diffusion reaches them. The gain is
* forced through the comparator's override. The first row only lets the sink take its first gate
* sample. The column falls by step1 with TX in the second row and by step2 in the third.
.subckt forced_column vdd vpix vss force_g8 force_g1 col vref out_cds
+ params: vreset=1.65 step1=0 step2=0
Vcol col_d vss pwl(0 {vreset} 10.8u {vreset} 11.4u {vreset-step1} 16.2u {vreset-step1}
+ 16.3u {vreset} 18.8u {vreset} 19.4u {vreset-step2})
Rcol col_d col 5k
Xline col vss column_line
Xcolumn col force_g8 force_g1 sel rst tx vref out_cds g8 out out_ref gain8 vdd vpix vss
+ driven_column
.ends forced_column
