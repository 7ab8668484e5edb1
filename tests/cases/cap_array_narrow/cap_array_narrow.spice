* capacitor array test cell with units of the least size
.subckt cap_array_narrow pa na pb nb vss
XC1 pa na cap_cmim w=1.14u l=1.15u
XC2 pa na cap_cmim w=1.14u l=1.15u
XC3 pa na cap_cmim w=1.14u l=1.15u
XC4 pa na cap_cmim w=1.14u l=1.15u
XC5 pb nb cap_cmim w=1.14u l=1.15u
XC6 pb nb cap_cmim w=1.14u l=1.15u
XC7 pb nb cap_cmim w=1.14u l=1.15u
XC8 pb nb cap_cmim w=1.14u l=1.15u
.ends cap_array_narrow
