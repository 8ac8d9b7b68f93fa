# Hand-written test input for load_edge_shape: an unclosed array.
slew_lower = 0.2
slew_upper = 0.8
points = [[-0.333333, 0], [0, 0.2]
