one switch of the core three ways: 120 one-finger instances, one instance with m = 120, one of 120 fingers, tt 27 C

.lib cornerMOShv.lib mos_tt
.temp 27


* 120 separate one-finger instances
xs1 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs2 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs3 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs4 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs5 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs6 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs7 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs8 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs9 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs10 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs11 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs12 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs13 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs14 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs15 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs16 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs17 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs18 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs19 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs20 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs21 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs22 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs23 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs24 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs25 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs26 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs27 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs28 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs29 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs30 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs31 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs32 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs33 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs34 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs35 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs36 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs37 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs38 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs39 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs40 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs41 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs42 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs43 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs44 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs45 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs46 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs47 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs48 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs49 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs50 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs51 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs52 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs53 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs54 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs55 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs56 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs57 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs58 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs59 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs60 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs61 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs62 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs63 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs64 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs65 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs66 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs67 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs68 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs69 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs70 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs71 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs72 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs73 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs74 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs75 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs76 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs77 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs78 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs79 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs80 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs81 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs82 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs83 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs84 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs85 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs86 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs87 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs88 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs89 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs90 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs91 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs92 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs93 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs94 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs95 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs96 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs97 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs98 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs99 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs100 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs101 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs102 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs103 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs104 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs105 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs106 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs107 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs108 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs109 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs110 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs111 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs112 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs113 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs114 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs115 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs116 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs117 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs118 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs119 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1
xs120 d1 g1 0 0 sg13_hv_nmos w=5u l=0.45u ng=1

* one instance with m = 120, and one instance of 120 fingers
xm d2 g2 0 0 sg13_hv_nmos w=5u l=0.45u ng=1 m=120
xf d3 g3 0 0 sg13_hv_nmos w=600u l=0.45u ng=120

vg1 g1 0 dc 1.0 ac 1
vg2 g2 0 dc 1.0 ac 1
vg3 g3 0 dc 1.0 ac 1
vd1 d1 0 1.0
vd2 d2 0 1.0
vd3 d3 0 1.0

.control
set num_threads=1
ac lin 1 2.4g 2.4g
let r_fingers = real(-1 / i(vg1))
let c_fingers = 1e12 * imag(-i(vg1)) / (2 * pi * 2.4e9)
let r_m = real(-1 / i(vg2))
let c_m = 1e12 * imag(-i(vg2)) / (2 * pi * 2.4e9)
let r_ng = real(-1 / i(vg3))
let c_ng = 1e12 * imag(-i(vg3)) / (2 * pi * 2.4e9)
echo "r_fingers = $&r_fingers"
echo "c_fingers_pf = $&c_fingers"
echo "r_m = $&r_m"
echo "c_m_pf = $&c_m"
echo "r_ng = $&r_ng"
echo "c_ng_pf = $&c_ng"
.endc
.end
