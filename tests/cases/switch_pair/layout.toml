# a fifth of the core's 600 um switch, with its currents scaled the same way
cell = "switch_pair"
primitive = "SwitchPair"
kind = "nmos"
fingers = 24
finger_width = 5.0
gate_contacts = "both"

[currents]
drain = 10.0
source = 10.0
gate = 2.5

[[ring]]
kind = "ptap"
names = ["vss"]
