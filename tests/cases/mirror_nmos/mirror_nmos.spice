* 1:8 nmos mirror test cell
* units of two 5 um fingers: the reference and the fixed part two units each, seven legs of two units
* every output section has its own cascode; the cascode drains join at out
* one dummy finger at each end of the row, tied to the sources
.subckt mirror_nmos ref out src cas cas0 cas1 cas2 cas3 cas4 cas5 cas6 vss
XR ref ref src vss sg13_hv_nmos w=20u l=0.45u ng=4
XF fixed ref src vss sg13_hv_nmos w=20u l=0.45u ng=4
XCF out cas fixed vss sg13_hv_nmos w=20u l=0.45u ng=4
XL0 leg0 ref src vss sg13_hv_nmos w=20u l=0.45u ng=4
XC0 out cas0 leg0 vss sg13_hv_nmos w=20u l=0.45u ng=4
XL1 leg1 ref src vss sg13_hv_nmos w=20u l=0.45u ng=4
XC1 out cas1 leg1 vss sg13_hv_nmos w=20u l=0.45u ng=4
XL2 leg2 ref src vss sg13_hv_nmos w=20u l=0.45u ng=4
XC2 out cas2 leg2 vss sg13_hv_nmos w=20u l=0.45u ng=4
XL3 leg3 ref src vss sg13_hv_nmos w=20u l=0.45u ng=4
XC3 out cas3 leg3 vss sg13_hv_nmos w=20u l=0.45u ng=4
XL4 leg4 ref src vss sg13_hv_nmos w=20u l=0.45u ng=4
XC4 out cas4 leg4 vss sg13_hv_nmos w=20u l=0.45u ng=4
XL5 leg5 ref src vss sg13_hv_nmos w=20u l=0.45u ng=4
XC5 out cas5 leg5 vss sg13_hv_nmos w=20u l=0.45u ng=4
XL6 leg6 ref src vss sg13_hv_nmos w=20u l=0.45u ng=4
XC6 out cas6 leg6 vss sg13_hv_nmos w=20u l=0.45u ng=4
XD src src src vss sg13_hv_nmos w=10u l=0.45u ng=2
.ends mirror_nmos
