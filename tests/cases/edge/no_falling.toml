# Hand-written test input for load_driver_edges: the falling edge is missing.
slew_lower = 0.2
slew_upper = 0.8
rising = [[-0.333333, 0], [0, 0.2], [0.5, 0.5], [1, 0.8], [1.33333, 1]]
