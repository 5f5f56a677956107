# antenna repair with a margin

# Repair the antennas again against ratios 30 % below the limits, because the detailed
# routes come out longer than the global ones, and every antenna that the detailed router
# finds costs a further routing pass of several minutes.
repair_antennas -iterations $::env(MAX_REPAIR_ANTENNAS_ITER_GRT) -ratio_margin 30
check_placement -verbose
check_antennas

