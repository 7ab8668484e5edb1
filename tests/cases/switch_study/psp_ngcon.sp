psp gate resistance with one and two gate contacts

.lib cornerMOShv.lib mos_tt

* the kit's wrapper fixes ngcon = 2, so the model is called here directly
.subckt hvnmos d g s b w=120u l=0.45u ng=24 contacts=2 rfmode=0 pre_layout=1 swsoa=0
.include sg13g2_moshv_parm.lib
n1 d g s b sg13g2_hv_nmos_psp w=w l=l nf=ng ngcon=contacts
.ends

vgtwo gtwo 0 dc 2.1 ac 1
vdtwo dtwo 0 dc 0.05
xtwo dtwo gtwo 0 0 hvnmos contacts=2

vgone gone 0 dc 2.1 ac 1
vdone done 0 dc 0.05
xone done gone 0 0 hvnmos contacts=1

.control
set num_threads=1
ac lin 1 2.4e9 2.4e9
let rtwo = real(1 / (-i(vgtwo)))
let rone = real(1 / (-i(vgone)))
echo "rg_two_ohm = $&rtwo"
echo "rg_one_ohm = $&rone"
.endc
.end
