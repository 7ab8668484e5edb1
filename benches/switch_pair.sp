switch pair on-resistance and gate input at 2.4 GHz

.param vgon=2.1 vdson=0.05 fcarrier=2.4e9

* on-resistance of each switch, both gates at the peak of the gate waveform
xpair outp outn gatep gaten vss switch_pair
vss vss 0 0
vgp gatep 0 dc {vgon} ac 1
vgn gaten 0 dc {vgon}
vdp outp 0 dc {vdson}
vdn outn 0 dc {vdson}

* same fingers, gate contacted on one end
xone oneoutp oneoutn onegatep onegaten vss switch_pair_oneside
vop onegatep 0 dc {vgon} ac 1
von onegaten 0 dc {vgon}
vodp oneoutp 0 dc {vdson}
vodn oneoutn 0 dc {vdson}

.control
set filetype=ascii
op
let vdson = 0.05
let ronp = vdson / (-i(vdp))
let ronn = vdson / (-i(vdn))
let ronmean = (ronp + ronn) / 2
let match = 100 * abs(ronp - ronn) / ronmean
echo "ron_p_ohm = $&ronp"
echo "ron_n_ohm = $&ronn"
echo "ron_match_pct = $&match"
ac lin 1 2.4e9 2.4e9
let yboth = -i(vgp)
let yone = -i(vop)
let zboth = 1 / yboth
let zone = 1 / yone
let rgboth = real(zboth)
let rgone = real(zone)
let cgboth = imag(yboth) / (2 * pi * 2.4e9)
let cgone = imag(yone) / (2 * pi * 2.4e9)
let cornerboth = 1e-9 / (2 * pi * rgboth * cgboth)
let ratio = rgone / rgboth
echo "rg_both_ohm = $&rgboth"
echo "rg_one_ohm = $&rgone"
echo "cg_both_ff = $&cgboth"
echo "gate_corner_ghz = $&cornerboth"
echo "rg_ratio = $&ratio"
.endc
.end
