devices = 4
passives = 0

[[group]]
name = "left"
cell = "group_left"
tap = "ptap"

[[group]]
name = "right"
cell = "group_right"
tap = "ptap"
