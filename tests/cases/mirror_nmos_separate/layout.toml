# the same devices as mirror_nmos, the reference a block of its own turned a quarter
cell = "mirror_nmos_separate"
primitive = "RatioedMirror"
kind = "nmos"
finger_width = 5.0
reference = 2
output = 16
legs = 7
leg_units = 2
dummies = 1
cascode = true
arrangement = "separate"
current = 0.5625
names = ["ref", "out", "src", "cas"]

[[ring]]
kind = "ptap"
names = ["vss"]
