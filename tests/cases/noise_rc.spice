* RC network with a known noise split

* At the capacitor the total is kT/C, and each resistor's share is its conductance's share:
* 3/4 for R1, 1/4 for R2.
V1 in 0 dc 0 ac 1
R1 in out 1k
R2 out 0 3k
C1 out 0 1n

.control
set sqrnoise
set filetype=binary
noise v(out) V1 dec 20 10 10g 1
print onoise_total
setplot previous
write noise_rc_raw.bin
.endc
.end
