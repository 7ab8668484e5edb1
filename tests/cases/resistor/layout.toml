# the core's 2 kohm gate bias resistor, strapped for 1 mA RMS of RF current
cell = "resistor"
primitive = "Resistor"
width = 2.0
length = 15.205
bends = 0
current = 1.0

[[ring]]
kind = "ptap"
names = ["vss"]
