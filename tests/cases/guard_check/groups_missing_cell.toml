devices = 1
passives = 0

[[group]]
name = "amplifier"
cell = "amplifier_core"
tap = "ptap"
