on-resistance of M8 in the core, extracted with resistance, vss at the pair

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.temp 27
* as ron_rc.sp from a copy of the GDS that keeps only the TopMetal1 vss label at (0, -11.235), the middle of the source bus
.include build/extracted/cmcd_pa.rc_vsspair.spice

xdut inp inn drvp drvn outp outn loadp loadn gatep gaten en0 en1 en2 en3 en4 en5 en6 pd vdd_drv vss cmcd_pa

* M8 on at the gate peak, 50 mV across it; M9 off
vss vss 0 0
vgp gatep 0 2.1
vdp outp 0 0.05
vgn gaten 0 0

* driver and bias off
vdrv vdd_drv 0 0
vpd pd 0 0
ven0 en0 0 0
ven1 en1 0 0
ven2 en2 0 0
ven3 en3 0 0
ven4 en4 0 0
ven5 en5 0 0
ven6 en6 0 0

* the rest float
rinp inp 0 1g
rinn inn 0 1g
rdrvp drvp 0 1g
rdrvn drvn 0 1g
rloadp loadp 0 1g
rloadn loadn 0 1g
routn outn 0 1g

.control
op
let ion = -i(vdp)
let ron = 0.05 / ion
let ibias = -1e3 * (i(vgp) + i(vgn))
echo "ron_ohm = $&ron"
echo "bias_into_vss_ma = $&ibias"

* the fingers of M8 with their drain and source nodes
set fingers = ( x21 x28 x37 x40 x52 x54 x60 x62 x71 x72 x77 x79 x92 x102 x105 x112 x113 x114 x119 x120 x126 x133 x134 x141 x149 x160 x173 x175 x176 x185 x186 x191 x193 x194 x199 x202 x207 x225 x239 x244 x246 x252 x256 x264 x265 x271 x274 x286 x291 x299 x306 x308 x314 x316 x323 x324 x328 x331 x335 x336 x339 x351 x362 x392 x401 x408 x409 x410 x415 x416 x418 x426 x433 x438 x456 x461 x467 x470 x478 x479 x488 x489 x490 x505 x512 x543 x553 x555 x561 x562 x563 x569 x571 x572 x578 x585 x586 x595 x610 x620 x628 x636 x639 x643 x647 x653 x657 x667 x689 x696 x704 x710 x711 x719 x720 x721 x725 x732 x733 x734 )
set drains = ( outp__label0xt43 outp__label0xt53 outp__label0xt36 outp__label0xt13 outp__label0xt27 outp__label0xt15 outp__label0xt8 outp__label0xt40 outp__label0xt16 outp__label0xt49 outp__label0xt5 outp__label0xt33 outp__label0xt37 outp__label0xt19 outp__label0xt55 outp__label0xt6 outp__label0xt34 outp__label0xt8 outp__label0xt17 outp__label0xt41 outp__label0xt26 outp__label0xt57 outp__label0xt38 outp__label0xt3 outp__label0xt20 outp__label0xt21 outp__label0xt16 outp__label0xt1 outp__label0xt59 outp__label0xt32 outp__label0xt51 outp__label0xt6 outp__label0xt35 outp__label0xt12 outp__label0xt48 outp__label0xt45 outp__label0xt30 outp__label0xt54 outp__label0xt26 outp__label0xt58 outp__label0xt47 outp__label0xt3 outp__label0xt23 outp__label0xt53 outp__label0xt40 outp__label0xt35 outp__label0xt13 outp__label0xt15 outp__label0xt1 outp__label0xt51 outp__label0xt54 outp__label0xt28 outp__label0xt45 outp__label0xt33 outp__label0xt9 outp__label0xt0 outp__label0xt47 outp__label0xt41 outp__label0xt49 outp__label0xt11 outp__label0xt56 outp__label0xt38 outp__label0xt24 outp__label0xt44 outp__label0xt46 outp__label0xt14 outp__label0xt20 outp__label0xt52 outp__label0xt0 outp__label0xt22 outp__label0xt4 outp__label0xt50 outp__label0xt2 outp__label0xt18 outp__label0xt25 outp__label0xt10 outp__label0xt56 outp__label0xt42 outp__label0xt44 outp__label0xt7 outp__label0xt24 outp__label0xt43 outp__label0xt39 outp__label0xt31 outp__label0xt22 outp__label0xt52 outp__label0xt28 outp__label0xt36 outp__label0xt50 outp__label0xt29 outp__label0xt55 outp__label0xt2 outp__label0xt9 outp__label0xt27 outp__label0xt7 outp__label0xt39 outp__label0xt19 outp__label0xt5 outp__label0xt37 outp__label0xt17 outp__label0xt11 outp__label0xt31 outp__label0xt57 outp__label0xt46 outp__label0xt34 outp__label0xt29 outp__label0xt32 outp__label0xt21 outp__label0xt18 outp__label0xt14 outp__label0xt4 outp__label0xt10 outp__label0xt48 outp__label0xt42 outp__label0xt59 outp__label0xt30 outp__label0xt58 outp__label0xt12 outp__label0xt23 outp__label0xt25 )
set sources = ( vss__label2xt96 vss__label2xt222 vss__label2xt105 vss__label2xt132 vss__label2xt114 vss__label2xt141 vss__label2xt162 vss__label2xt189 vss__label2xt72 vss__label2xt150 vss__label2xt60 vss__label2xt198 vss__label2xt69 vss__label2xt123 vss__label2xt171 vss__label2xt81 vss__label2xt132 vss__label2xt159 vss__label2xt180 vss__label2xt207 vss__label2xt90 vss__label2xt189 vss__label2xt216 vss__label2xt99 vss__label2xt225 vss__label2xt141 vss__label2xt69 vss__label2xt54 vss__label2xt150 vss__label2xt198 vss__label2xt165 vss__label2xt78 vss__label2xt108 vss__label2xt159 vss__label2xt207 vss__label2xt174 vss__label2xt117 vss__label2xt63 vss__label2xt87 vss__label2xt216 vss__label2xt183 vss__label2xt96 vss__label2xt126 vss__label2xt225 vss__label2xt192 vss__label2xt105 vss__label2xt135 vss__label2xt144 vss__label2xt52 vss__label2xt162 vss__label2xt60 vss__label2xt72 vss__label2xt171 vss__label2xt201 vss__label2xt81 vss__label2xt111 vss__label2xt180 vss__label2xt210 vss__label2xt153 vss__label2xt90 vss__label2xt120 vss__label2xt219 vss__label2xt129 vss__label2xt186 vss__label2xt99 vss__label2xt165 vss__label2xt228 vss__label2xt195 vss__label2xt108 vss__label2xt138 vss__label2xt75 vss__label2xt204 vss__label2xt147 vss__label2xt54 vss__label2xt63 vss__label2xt174 vss__label2xt117 vss__label2xt84 vss__label2xt183 vss__label2xt213 vss__label2xt126 vss__label2xt93 vss__label2xt156 vss__label2xt222 vss__label2xt135 vss__label2xt192 vss__label2xt75 vss__label2xt102 vss__label2xt201 vss__label2xt231 vss__label2xt168 vss__label2xt144 vss__label2xt84 vss__label2xt111 vss__label2xt210 vss__label2xt153 vss__label2xt120 vss__label2xt57 vss__label2xt66 vss__label2xt177 vss__label2xt93 vss__label2xt219 vss__label2xt186 vss__label2xt102 vss__label2xt129 vss__label2xt228 vss__label2xt195 vss__label2xt138 vss__label2xt57 vss__label2xt168 vss__label2xt78 vss__label2xt177 vss__label2xt204 vss__label2xt87 vss__label2xt147 vss__label2xt114 vss__label2xt213 vss__label2xt156 vss__label2xt123 vss__label2xt66 )

* power in the drain wiring, the channels and the source wiring
let pchannel = 0
let psource = 0
let pdrain = 0.05 * ion
let k = 1
repeat 120
  set f = $fingers[$&k]
  set d = $drains[$&k]
  set s = $sources[$&k]
  let id = @n.xdut.{$f}.nsg13_hv_nmos[ids]
  let vd = v(xdut.{$d})
  let vs = v(xdut.{$s})
  let pdrain = pdrain - id * vd
  let pchannel = pchannel + id * (vd - vs)
  let psource = psource + id * vs
  let k = k + 1
end
let rdrain = pdrain / ion^2
let rchannel = pchannel / ion^2
let rsource = psource / ion^2
echo "r_drain_wiring_ohm = $&rdrain"
echo "r_channels_ohm = $&rchannel"
echo "r_source_wiring_ohm = $&rsource"
.endc
.end
