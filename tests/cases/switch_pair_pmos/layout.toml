# the pmos form of switch_pair, with its common source on vdd
cell = "switch_pair_pmos"
primitive = "SwitchPair"
kind = "pmos"
fingers = 24
finger_width = 5.0
gate_contacts = "both"
names = ["outp", "outn", "gatep", "gaten", "vdd"]

[currents]
drain = 5.0
source = 5.0
gate = 2.5
