# ring groups of the guard-ring test cell, kept apart from its layout script
devices = 4
passives = 0

# the nmos group's double ring: ptap inside, ntap around it
[[group]]
name = "nmos"
cell = "guard_ring_nmos"
tap = "ptap"
outer = "ntap"

[[group]]
name = "pmos"
cell = "guard_ring_pmos"
tap = "ntap"
