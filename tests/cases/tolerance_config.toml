# study rows on two benches
include = "signoff/column.limits.toml"

[spice]
options = "reltol=1e-4"

[[bench]]
name = "readout"
deck = "benches/readout.spice"
post = "python3 benches/readout_post.py"

[[bench]]
name = "gain_offset_step"
deck = "benches/gain_offset_step.spice"

[[bench]]
name = "calibration"
command = "python3 model/calibration_bench.py"

[[spec]]
name = "hold_flat"
figure = "readout.hold_flat_uv"
max = 73
unit = "uV"

[[spec]]
name = "gain_offset_step"
figure = "gain_offset_step.offset_step_change_mv"
min = -0.5
max = 0.5
unit = "mV"
