# a 1:1 nmos mirror with 0.6 um gates, longer than the kit's least
cell = "mirror_long"
primitive = "RatioedMirror"
kind = "nmos"
reference = 2
output = 2
length = 0.6

[[ring]]
kind = "ptap"
names = ["vss"]
