# Hand-written test input for load_driver_edges: an unclosed array.
slew_lower = 0.2
slew_upper = 0.8
rising = [[-0.333333, 0], [0, 0.2]
