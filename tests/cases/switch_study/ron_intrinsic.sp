on-resistance of the switch devices alone, without wiring

.lib cornerMOShv.lib mos_tt

vg g 0 2.1
vdcore dcore 0 0.05
vdpair dpair 0 0.05
xcore dcore g 0 0 sg13_hv_nmos w=600u l=0.45u ng=120
xpair dpair g 0 0 sg13_hv_nmos w=120u l=0.45u ng=24

.control
set num_threads=1
op
let roncore = 0.05 / (-i(vdcore))
let ronpair = 0.05 / (-i(vdpair))
echo "ron_core_ohm = $&roncore"
echo "ron_pair_ohm = $&ronpair"
.endc
.end
