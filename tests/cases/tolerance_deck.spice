* column read at the study's tolerance
.include tolerance_header.spice
.option method=gear reltol=1e-5
.include tolerance_cells.spice
.tran 5n 10u
.end
