devices = 1
passives = 0

[[group]]
name = "left"
cell = "group_left"
tap = "nwell"
