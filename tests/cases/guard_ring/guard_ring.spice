* guard-ring test cell
* the nmos ring joins the pair's tap to vss in metal, so the KLayout deck sees that tap shorted
* XT3 is the pmos well ring, a tap of the well that the pair's own tap labels
.subckt guard_ring dn1 dn2 gn1 gn2 dp1 dp2 gp1 gp2 vdd vss
XM1 dn1 gn1 vss vss sg13_hv_nmos w=8u l=0.45u ng=4
XM2 dn2 gn2 vss vss sg13_hv_nmos w=8u l=0.45u ng=4
XT1 vss vss ptap1 w=14.1u l=0.78u
XM3 dp1 gp1 vdd well sg13_hv_pmos w=8u l=0.4u ng=4
XM4 dp2 gp2 vdd well sg13_hv_pmos w=8u l=0.4u ng=4
XT2 vdd well ntap1 w=14.1u l=0.78u
XT3 vdd well ntap1 a=25.428p p=102.16u
.ends guard_ring
