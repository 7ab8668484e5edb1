* 1:1 nmos mirror test cell with 0.6 um gates
* two units of two 5 um fingers each side, one dummy finger at each end of the row, tied to the sources
.subckt mirror_long ref out src vss
XR ref ref src vss sg13_hv_nmos w=20u l=0.6u ng=4
XO out ref src vss sg13_hv_nmos w=20u l=0.6u ng=4
XD src src src vss sg13_hv_nmos w=10u l=0.6u ng=2
.ends mirror_long
