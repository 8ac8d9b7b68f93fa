# Hand-written test input for load_edge_shape: the points key is missing.
slew_lower = 0.2
slew_upper = 0.8
