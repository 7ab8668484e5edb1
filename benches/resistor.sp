rppd resistor value and impedance at 2.4 GHz

* 0.1 V across the 2 kohm test cell, far below any self-heating or field effect
xres a b vss resistor
vss vss 0 0
va a 0 dc 0.1 ac 1
vb b 0 dc 0

.control
set filetype=ascii
op
let current = -i(va)
let resistance = 0.1 / current
let error = 100 * abs(resistance - 1999.861) / 1999.861
echo "resistance_ohm = $&resistance"
echo "error_pct = $&error"
ac lin 1 2.4e9 2.4e9
let impedance = 1 / (-i(va))
let rfreal = real(impedance)
let rfimag = imag(impedance)
echo "rf_real_ohm = $&rfreal"
echo "rf_imag_ohm = $&rfimag"
.endc
.end
