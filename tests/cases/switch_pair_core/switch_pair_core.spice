* switch pair test cell at the core's size
* the ring joins the pair's tap to vss in metal, so the KLayout deck sees that tap shorted
.subckt switch_pair_core outp outn gatep gaten vss
XM1 outp gatep vss vss sg13_hv_nmos w=600u l=0.45u ng=120
XM2 outn gaten vss vss sg13_hv_nmos w=600u l=0.45u ng=120
XT1 vss vss ptap1 w=221.3u l=0.78u
.ends switch_pair_core
