# the driver's 1:8 mirror: a fixed part and seven switched legs, each with its cascode
cell = "mirror_nmos"
primitive = "RatioedMirror"
kind = "nmos"
finger_width = 5.0
reference = 2
output = 16
legs = 7
leg_units = 2
dummies = 1
cascode = true
current = 0.5625
names = ["ref", "out", "src", "cas"]

[[ring]]
kind = "ptap"
names = ["vss"]
