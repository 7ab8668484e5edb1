[[group]]
name = "left"
cell = "group_left"
tap = "ptap"
