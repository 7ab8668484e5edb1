# units at the kit's least cmim side and area (Mim_a, Mim_f), each top-plate strap wider than its plate
cell = "cap_array_narrow"
primitive = "CapArray"
w = 1.14
l = 1.15
current = 4.0

[[ring]]
kind = "ptap"
names = ["vss"]
