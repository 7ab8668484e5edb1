* rppd with one bend, with the PCell's l, its body over the substrate that the ring ties to vss
.subckt resistor_one_bend a b vss
XR1 a b vss rppd w=1u l=3u b=1
.ends resistor_one_bend
