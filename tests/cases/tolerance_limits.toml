# limits of the study's model rows
kind = "models"

[[spec]]
name = "discontinuity"
figure = "calibration.discontinuity_mv"
max = 1.0
unit = "mV"
samples = 10
