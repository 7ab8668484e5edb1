mirror unit fingers at their operating points: gm over id and the current's sensitivity to l and w

.lib cornerMOShv.lib mos_tt

* nmos: two 5 um fingers at 0.28125 mA, diode connected, as a unit of mirror_nmos
iunit 0 gn 0.28125m
xunit gn gn 0 0 sg13_hv_nmos w=10u l=0.45u ng=2

* one finger at that gate voltage, as drawn and with l and w 3 nm longer
eqn dn 0 gn 0 1
vn dn dn0 0
xn dn0 dn 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
vnl dn dnl 0
xnl dnl dn 0 0 sg13_hv_nmos w=5u l=0.453u ng=1
vnw dn dnw 0
xnw dnw dn 0 0 sg13_hv_nmos w=5.003u l=0.45u ng=1

* pmos: two 5 um fingers at 0.25 mA, as a unit of mirror_pmos
vdd vdd 0 2.5
ipunit gp 0 0.25m
xpunit gp gp vdd vdd sg13_hv_pmos w=10u l=0.4u ng=2
eqp dp 0 gp 0 1
vp dp0 dp 0
xp dp0 dp vdd vdd sg13_hv_pmos w=5u l=0.4u ng=1
vpl dpl dp 0
xpl dpl dp vdd vdd sg13_hv_pmos w=5u l=0.403u ng=1
vpw dpw dp 0
xpw dpw dp vdd vdd sg13_hv_pmos w=5.003u l=0.4u ng=1

.control
set num_threads=1
op
let gm_id_nmos = @n.xunit.nsg13_hv_nmos[gm] / @n.xunit.nsg13_hv_nmos[ids]
let gm_id_pmos = @n.xpunit.nsg13_hv_pmos[gm] / abs(@n.xpunit.nsg13_hv_pmos[ids])
let l_nmos = 100 * (i(vnl) / i(vn) - 1)
let w_nmos = 100 * (i(vnw) / i(vn) - 1)
let l_pmos = 100 * (i(vpl) / i(vp) - 1)
let w_pmos = 100 * (i(vpw) / i(vp) - 1)
echo "gm_id_nmos = $&gm_id_nmos"
echo "gm_id_pmos = $&gm_id_pmos"
echo "l3nm_nmos_pct = $&l_nmos"
echo "w3nm_nmos_pct = $&w_nmos"
echo "l3nm_pmos_pct = $&l_pmos"
echo "w3nm_pmos_pct = $&w_pmos"
.endc
.end
