* cells
.subckt load a vss
R1 a vss 1k
.ends load
