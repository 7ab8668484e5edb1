# the core's switch pair at full size: 600 um a switch, sized for 40 mA RMS
# through each switch and 16 mA RMS into each gate
cell = "switch_pair_core"
primitive = "SwitchPair"
kind = "nmos"
fingers = 120
finger_width = 5.0
gate_contacts = "both"
bus_width = 10.0
max_gate_bus_width = 8.0

[currents]
drain = 40.0
source = 40.0
gate = 16.0

[[ring]]
kind = "ptap"
names = ["vss"]
