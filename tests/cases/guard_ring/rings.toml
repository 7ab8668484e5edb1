# ring groups of the guard-ring test cell, kept apart from its layout script
devices = 4
passives = 0

[[group]]
name = "nmos"
cell = "guard_ring_nmos"
tap = "ptap"

[[group]]
name = "pmos"
cell = "guard_ring_pmos"
tap = "ntap"
