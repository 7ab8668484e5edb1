* capacitor array test cell
.subckt cap_array pa na pb nb vss
XC1 pa na cap_cmim w=10u l=10u
XC2 pa na cap_cmim w=10u l=10u
XC3 pa na cap_cmim w=10u l=10u
XC4 pa na cap_cmim w=10u l=10u
XC5 pb nb cap_cmim w=10u l=10u
XC6 pb nb cap_cmim w=10u l=10u
XC7 pb nb cap_cmim w=10u l=10u
XC8 pb nb cap_cmim w=10u l=10u
.ends cap_array
