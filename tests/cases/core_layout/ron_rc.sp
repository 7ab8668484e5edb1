on-resistance of M8 in the core, extracted with resistance

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.temp 27
* signoff extract with parasitics = "rc", copied aside; vss is Magic's port, the Metal3 label at (-1.695, -214.06)
.include build/extracted/cmcd_pa.rc.spice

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
set drains = ( outp__label38xt39 outp__label38xt58 outp__label38xt8 outp__label38xt12 outp__label38xt36 outp__label38xt22 outp__label38xt2 outp__label38xt41 outp__label38xt21 outp__label38xt35 outp__label38xt33 outp__label38xt1 outp__label38xt29 outp__label38xt10 outp__label38xt27 outp__label38xt24 outp__label38xt48 outp__label38xt2 outp__label38xt46 outp__label38xt59 outp__label38xt31 outp__label38xt52 outp__label38xt3 outp__label38xt15 outp__label38xt44 outp__label38xt54 outp__label38xt21 outp__label38xt55 outp__label38xt14 outp__label38xt4 outp__label38xt26 outp__label38xt24 outp__label38xt11 outp__label38xt56 outp__label38xt45 outp__label38xt53 outp__label38xt28 outp__label38xt6 outp__label38xt31 outp__label38xt49 outp__label38xt38 outp__label38xt15 outp__label38xt32 outp__label38xt58 outp__label38xt41 outp__label38xt11 outp__label38xt12 outp__label38xt22 outp__label38xt55 outp__label38xt26 outp__label38xt6 outp__label38xt34 outp__label38xt53 outp__label38xt1 outp__label38xt7 outp__label38xt25 outp__label38xt38 outp__label38xt59 outp__label38xt35 outp__label38xt19 outp__label38xt43 outp__label38xt3 outp__label38xt30 outp__label38xt42 outp__label38xt13 outp__label38xt23 outp__label38xt44 outp__label38xt37 outp__label38xt25 outp__label38xt17 outp__label38xt18 outp__label38xt20 outp__label38xt5 outp__label38xt47 outp__label38xt40 outp__label38xt0 outp__label38xt43 outp__label38xt9 outp__label38xt42 outp__label38xt50 outp__label38xt30 outp__label38xt39 outp__label38xt51 outp__label38xt16 outp__label38xt17 outp__label38xt37 outp__label38xt34 outp__label38xt8 outp__label38xt20 outp__label38xt57 outp__label38xt27 outp__label38xt5 outp__label38xt7 outp__label38xt36 outp__label38xt50 outp__label38xt51 outp__label38xt10 outp__label38xt33 outp__label38xt29 outp__label38xt46 outp__label38xt19 outp__label38xt16 outp__label38xt52 outp__label38xt13 outp__label38xt48 outp__label38xt57 outp__label38xt4 outp__label38xt54 outp__label38xt47 outp__label38xt23 outp__label38xt18 outp__label38xt0 outp__label38xt45 outp__label38xt9 outp__label38xt14 outp__label38xt28 outp__label38xt49 outp__label38xt56 outp__label38xt32 outp__label38xt40 )
set sources = ( vss__label1xt94 vss__label1xt220 vss__label1xt103 vss__label1xt130 vss__label1xt112 vss__label1xt139 vss__label1xt160 vss__label1xt187 vss__label1xt70 vss__label1xt148 vss__label1xt58 vss__label1xt196 vss__label1xt67 vss__label1xt121 vss__label1xt169 vss__label1xt79 vss__label1xt130 vss__label1xt157 vss__label1xt178 vss__label1xt205 vss__label1xt88 vss__label1xt187 vss__label1xt214 vss__label1xt97 vss__label1xt223 vss__label1xt139 vss__label1xt67 vss__label1xt52 vss__label1xt148 vss__label1xt196 vss__label1xt163 vss__label1xt76 vss__label1xt106 vss__label1xt157 vss__label1xt205 vss__label1xt172 vss__label1xt115 vss__label1xt61 vss__label1xt85 vss__label1xt214 vss__label1xt181 vss__label1xt94 vss__label1xt124 vss__label1xt223 vss__label1xt190 vss__label1xt103 vss__label1xt133 vss__label1xt142 vss__label1xt50 vss__label1xt160 vss__label1xt58 vss__label1xt70 vss__label1xt169 vss__label1xt199 vss__label1xt79 vss__label1xt109 vss__label1xt178 vss__label1xt208 vss__label1xt151 vss__label1xt88 vss__label1xt118 vss__label1xt217 vss__label1xt127 vss__label1xt184 vss__label1xt97 vss__label1xt163 vss__label1xt226 vss__label1xt193 vss__label1xt106 vss__label1xt136 vss__label1xt73 vss__label1xt202 vss__label1xt145 vss__label1xt52 vss__label1xt61 vss__label1xt172 vss__label1xt115 vss__label1xt82 vss__label1xt181 vss__label1xt211 vss__label1xt124 vss__label1xt91 vss__label1xt154 vss__label1xt220 vss__label1xt133 vss__label1xt190 vss__label1xt73 vss__label1xt100 vss__label1xt199 vss__label1xt229 vss__label1xt166 vss__label1xt142 vss__label1xt82 vss__label1xt109 vss__label1xt208 vss__label1xt151 vss__label1xt118 vss__label1xt55 vss__label1xt64 vss__label1xt175 vss__label1xt91 vss__label1xt217 vss__label1xt184 vss__label1xt100 vss__label1xt127 vss__label1xt226 vss__label1xt193 vss__label1xt136 vss__label1xt55 vss__label1xt166 vss__label1xt76 vss__label1xt175 vss__label1xt202 vss__label1xt85 vss__label1xt145 vss__label1xt112 vss__label1xt211 vss__label1xt154 vss__label1xt121 vss__label1xt64 )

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
