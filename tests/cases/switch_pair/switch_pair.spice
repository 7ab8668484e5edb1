* switch pair test cell
.subckt switch_pair outp outn gatep gaten vss
XM1 outp gatep vss sub sg13_hv_nmos w=120u l=0.45u ng=24
XM2 outn gaten vss sub sg13_hv_nmos w=120u l=0.45u ng=24
XT1 vss sub ptap1 w=48.52u l=0.78u
.ends switch_pair
