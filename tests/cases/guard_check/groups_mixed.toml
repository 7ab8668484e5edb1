devices = 1
passives = 1

[[group]]
name = "switch"
cell = "group_switch"
tap = "ptap"

[[group]]
name = "bias"
cell = "group_bias"
tap = "ptap"
