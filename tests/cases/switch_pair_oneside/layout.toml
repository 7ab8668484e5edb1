# the same fingers as switch_pair, gate contacted on one end only
cell = "switch_pair_oneside"
primitive = "SwitchPair"
kind = "nmos"
fingers = 24
finger_width = 5.0
gate_contacts = "one"

[currents]
drain = 10.0
source = 10.0
gate = 2.5

[[ring]]
kind = "ptap"
names = ["vss"]
