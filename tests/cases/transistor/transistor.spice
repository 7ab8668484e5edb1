* transistor test cell
* an nmos, an nmos diode, and a pmos whose source and well ring are both vdd
* with no ntap1 cell to label the well, both decks read the pmos bulk as vdd
.subckt transistor d1 g1 s1 d2 s2 d3 g3 vdd vss
XN d1 g1 s1 vss sg13_hv_nmos w=4u l=0.45u ng=2
XD d2 d2 s2 vss sg13_hv_nmos w=10u l=0.45u ng=2
XP d3 g3 vdd vdd sg13_hv_pmos w=4u l=1u ng=1
.ends transistor
