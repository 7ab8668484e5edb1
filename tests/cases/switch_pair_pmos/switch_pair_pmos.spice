* pmos switch pair test cell
.subckt switch_pair_pmos outp outn gatep gaten vdd
XM1 outp gatep vdd well sg13_hv_pmos w=120u l=0.4u ng=24
XM2 outn gaten vdd well sg13_hv_pmos w=120u l=0.4u ng=24
XT1 vdd well ntap1 w=45.99u l=0.78u
.ends switch_pair_pmos
