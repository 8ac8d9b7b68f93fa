# Designs of rageta path-check, each kept beside this file as NAME.v with a
# module of the same name, and the constraints of every design
designs = ["inv10", "mix", "fanout4", "tristate"]
input_transition_ns = 0.1
output_load_pf = 0.003
