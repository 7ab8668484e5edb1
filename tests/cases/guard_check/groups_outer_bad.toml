devices = 1
passives = 0

[[group]]
name = "nmos"
cell = "group_nmos"
tap = "ptap"
outer = "nwell"
