* switch pair test cell, gate contacted on one end
* the ring joins the pair's tap to vss in metal, so the KLayout deck sees that tap shorted
.subckt switch_pair_oneside outp outn gatep gaten vss
XM1 outp gatep vss vss sg13_hv_nmos w=120u l=0.45u ng=24
XM2 outn gaten vss vss sg13_hv_nmos w=120u l=0.45u ng=24
XT1 vss vss ptap1 w=48.52u l=0.78u
.ends switch_pair_oneside
