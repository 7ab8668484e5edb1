# the pmos in its well ring, with both nmos inside the substrate ring
devices = 3
passives = 0

[[group]]
name = "pmos"
cell = "transistor_pmos"
tap = "ntap"
