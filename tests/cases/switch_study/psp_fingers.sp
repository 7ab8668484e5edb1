gate resistance of 24 separate fingers of sg13_hv_nmos, as extraction gives them

.lib cornerMOShv.lib mos_tt

vg g 0 dc 2.1 ac 1
vd d 0 dc 0.05
x1 d g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
x2 d g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
x3 d g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
x4 d g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
x5 d g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
x6 d g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
x7 d g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
x8 d g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
x9 d g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
x10 d g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
x11 d g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
x12 d g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
x13 d g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
x14 d g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
x15 d g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
x16 d g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
x17 d g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
x18 d g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
x19 d g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
x20 d g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
x21 d g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
x22 d g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
x23 d g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
x24 d g 0 0 sg13_hv_nmos w=5u l=0.45u ng=1

.control
set num_threads=1
ac lin 1 2.4e9 2.4e9
let rg = real(1 / (-i(vg)))
echo "rg_fingers_ohm = $&rg"
.endc
.end
