* 1:1 pmos mirror test cell
* two units of two 5 um fingers each side, one dummy finger at each end of the row
* the well ring ties the well to vdd; with no ntap1 cell to label the well, both decks read the bulk as vdd
.subckt mirror_pmos ref out vdd vss
XR ref ref vdd vdd sg13_hv_pmos w=20u l=0.4u ng=4
XO out ref vdd vdd sg13_hv_pmos w=20u l=0.4u ng=4
XD vdd vdd vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2
.ends mirror_pmos
