* run at tt, 1.8 V, 27 C
.option seed=1 reltol=1e-05
.temp 27
