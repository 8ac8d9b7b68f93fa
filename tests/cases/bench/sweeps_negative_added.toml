# Hand-written test input for load_sweeps: grid.max_added_per_axis is negative.
# Bench sweeps and run limits

[grid]
# An index point is added where bilinear interpolation misses a simulated
# interval centre by more than refine_above of the arcs bound, the larger of
# bound_pct of the value and bound_ps (the limits of signoff/rageta.limits.toml).
bound_pct = 5.0
bound_ps = 2.0
refine_above = 0.5
max_added_per_axis = -1

[capacitance]
# Template position (0-based) of the point whose charge gives the pin capacitance.
slew_index = 1
load_index = 1

[constraints]
load_index = 0
half_ps = 200.0
doublings = 3
bisections = 10
pushout = 0.1
rail_fraction = 0.1

[states]
screen_within = 0.1

[run]
itl1 = 200
itl4 = 50
start_ns = 0.1
settle_ns = 0.3
settle_ohms = 25000.0
tstep_ps = 1.0
tstep_per_ramp = 0.002
settled_fraction = 0.01
timeout_s = 600
points_per_job = 24
sequence_tmax_ps = 5.0
sequence_tmax_per_window = 0.01
chgtol = 1e-17
trtol = 1.0

[three_state]
pull_ohms = 10000.0
disable_change = 0.1
pull_time_constants = 2.0
max_added_per_axis = 12

# Transients per cell and corner, counted over every measured point.
[transients]
sg13g2_inv_1 = 400
sg13g2_nand2_1 = 750
sg13g2_nor2_1 = 750
