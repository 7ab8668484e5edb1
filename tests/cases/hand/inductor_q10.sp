inductor_q10 at l = 2.4 nH, impedance at 2.4 GHz and dc resistance

.include inductor_q10.spice

vtest port 0 dc 0.1 ac 1
xinductor port 0 inductor_q10 l=2.4n

.control
set num_threads=1
op
let resistance_dc = 0.1 / (-i(vtest))
echo "resistance_dc = $&resistance_dc"

ac lin 1 2.4e9 2.4e9
let impedance = 1 / (-i(vtest))
let resistance = real(impedance)
let reactance = imag(impedance)
let magnitude = mag(impedance)
let quality = reactance / resistance
echo "resistance = $&resistance"
echo "reactance = $&reactance"
echo "magnitude = $&magnitude"
echo "quality = $&quality"
.endc
.end
