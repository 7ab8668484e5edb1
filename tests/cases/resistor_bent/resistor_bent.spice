* bent rppd, one bend, with the PCell's l
.subckt resistor_bent a b
XR1 a b sub rppd w=2u l=7u b=1
.ends resistor_bent
