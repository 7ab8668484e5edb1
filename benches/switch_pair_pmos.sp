pmos switch pair on-resistance

* sources at vdd_drv, gates at ground, 50 mV across each switch
xpair outp outn gatep gaten vdd vss switch_pair_pmos
vss vss 0 0
vdd vdd 0 2.5
vgp gatep 0 0
vgn gaten 0 0
vdp outp 0 2.45
vdn outn 0 2.45

.control
op
let ronp = 0.05 / i(vdp)
let ronn = 0.05 / i(vdn)
let match = 100 * abs(ronp - ronn) / ((ronp + ronn) / 2)
echo "ron_p_ohm = $&ronp"
echo "ron_n_ohm = $&ronn"
echo "ron_match_pct = $&match"
.endc
.end
