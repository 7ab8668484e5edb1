* rppd resistor test cell, its body over the substrate that the ring ties to vss
.subckt resistor a b vss
XR1 a b vss rppd w=2u l=15.205u
.ends resistor
