mirror_pmos output current with its output held at the reference's voltage

.param iref=0.5m vdd_drv=2.5

xm ref out vdd vss mirror_pmos
vdd vdd 0 {vdd_drv}
vss vss 0 0
vref ref feed 0
iref feed 0 {iref}

* the output follows the reference, so both sides see the same source-drain voltage
eout hold 0 ref 0 1
vout out hold 0

.control
set filetype=ascii
op
let iout = 1e6 * i(vout)
let iin = 1e6 * i(vref)
echo "a_code0_ua = $&iout"
echo "a_ref_ua = $&iin"
.endc
.end
