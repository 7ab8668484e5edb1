# a short rppd with one bend, its two heads side by side at one end
cell = "resistor_one_bend"
primitive = "Resistor"
width = 1.0
length = 3.0
bends = 1
current = 0.9

[[ring]]
kind = "ptap"
names = ["vss"]
