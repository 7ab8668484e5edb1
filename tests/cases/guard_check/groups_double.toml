# one group in a double ring, ptap inside and ntap around it
devices = 1
passives = 0

[[group]]
name = "nmos"
cell = "group_nmos"
tap = "ptap"
outer = "ntap"
