* pmos switch pair test cell
* XT2 is the well ring, which the KLayout deck extracts as a tap of the well that the pair's own tap labels
.subckt switch_pair_pmos outp outn gatep gaten vdd vss
XM1 outp gatep vdd well sg13_hv_pmos w=120u l=0.4u ng=24
XM2 outn gaten vdd well sg13_hv_pmos w=120u l=0.4u ng=24
XT1 vdd well ntap1 w=45.99u l=0.78u
XT2 vdd well ntap1 a=63.16p p=252.64u
.ends switch_pair_pmos
