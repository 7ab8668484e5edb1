# the same group declared in the older form, its ptap ring alone
devices = 1
passives = 0

[[group]]
name = "nmos"
cell = "group_nmos"
tap = "ptap"
