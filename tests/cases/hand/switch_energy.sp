hv nmos switch closing on a precharged cap_cmim, tt 27 C

.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27

.param precharge = 1.0

xcap top 0 cap_cmim w=40u l=40u
vsense top drain 0
xswitch drain gate 0 0 sg13_hv_nmos w=50u l=0.45u ng=10
vgate gate 0 pulse(0 2.5 100p 20p 20p 10n 20n)
.ic v(top) = {precharge}

.control
set num_threads=1
tran 1p 2n 0 1p

let start = v(top)[0]
let final = v(top)[length(time) - 1]
let energy = integ(v(drain) * i(vsense))
let dissipated = energy[length(time) - 1]
echo "start = $&start"
echo "final = $&final"
echo "dissipated = $&dissipated"
.endc
.end
