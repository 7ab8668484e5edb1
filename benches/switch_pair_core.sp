switch pair at the core's size, on-resistance and gate input at 2.4 GHz

* both gates at the peak of the gate waveform, 50 mV across each switch
xpair outp outn gatep gaten vss switch_pair_core
vss vss 0 0
vgp gatep 0 dc 2.1 ac 1
vgn gaten 0 dc 2.1
vdp outp 0 dc 0.05
vdn outn 0 dc 0.05

.control
op
let ronp = 0.05 / (-i(vdp))
let ronn = 0.05 / (-i(vdn))
let match = 100 * abs(ronp - ronn) / ((ronp + ronn) / 2)
echo "ron_p_ohm = $&ronp"
echo "ron_n_ohm = $&ronn"
echo "ron_match_pct = $&match"
ac lin 1 2.4e9 2.4e9
let y = -i(vgp)
let rg = real(1 / y)
let cg = imag(y) / (2 * pi * 2.4e9)
let corner = 1e-9 / (2 * pi * rg * cg)
echo "rg_ohm = $&rg"
echo "cg_ff = $&cg"
echo "gate_corner_ghz = $&corner"
.endc
.end
