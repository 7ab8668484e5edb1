capacitor array halves at 2.4 GHz

* each half driven on its top plate, every other terminal at ground
xhalfa pa 0 0 0 0 cap_array
vpa pa 0 dc 0 ac 1
xhalfb 0 0 pb 0 0 cap_array
vpb pb 0 dc 0 ac 1

.control
set filetype=ascii
ac lin 1 2.4e9 2.4e9
let omega = 2 * pi * 2.4e9
let ya = -i(vpa)
let yb = -i(vpb)
let capa = 1e12 * imag(ya) / omega
let capb = 1e12 * imag(yb) / omega
let qa = imag(ya) / real(ya)
let qb = imag(yb) / real(yb)

* four units of 10 um x 10 um: 1.5 fF/um2 x 100 um2 + 0.04 fF/um x 40 um = 151.6 fF each
let design = 0.6064
let erra = 100 * (capa - design) / design
let errb = 100 * (capb - design) / design
let worst = (abs(erra) + abs(errb) + abs(abs(erra) - abs(errb))) / 2
let match = 100 * abs(capa - capb) / ((capa + capb) / 2)
let qmin = (qa + qb - abs(qa - qb)) / 2
echo "cap_a_pf = $&capa"
echo "cap_b_pf = $&capb"
echo "cap_err_a_pct = $&erra"
echo "cap_err_b_pct = $&errb"
echo "cap_error_pct = $&worst"
echo "cap_match_pct = $&match"
echo "q_a = $&qa"
echo "q_b = $&qb"
echo "q_min = $&qmin"
.endc
.end
