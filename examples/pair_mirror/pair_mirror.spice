* pair_mirror, the example of the guide Drawing a cell of one's own
* the mirror: units of two 4 um fingers, 2 of reference and 5 of output, one dummy finger at each end
* the pair: two nmos of 4 fingers of 2 um and their tap, which the pair's ring joins to vss in metal
.subckt pair_mirror ref out outp outn gatep gaten vss
XR ref ref vss vss sg13_hv_nmos w=16u l=0.45u ng=4
XO out ref vss vss sg13_hv_nmos w=40u l=0.45u ng=10
XD vss vss vss vss sg13_hv_nmos w=8u l=0.45u ng=2
XM1 outp gatep vss vss sg13_hv_nmos w=8u l=0.45u ng=4
XM2 outn gaten vss vss sg13_hv_nmos w=8u l=0.45u ng=4
XT1 vss vss ptap1 w=14.1u l=0.78u
.ends pair_mirror
