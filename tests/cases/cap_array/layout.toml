# a piece of the core's tank: 0.606 pF a half, 3.5 V peak differential at 2.4 GHz gives 22.6 mA RMS
cell = "cap_array"
primitive = "CapArray"
w = 10.0
l = 10.0
rows = 2
columns = 2
current = 23.0
names = ["pa", "na", "pb", "nb"]

[[ring]]
kind = "ptap"
names = ["vss"]
