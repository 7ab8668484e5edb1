on-resistance of M8 in the core, extracted with capacitance

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.temp 27
* signoff extract with parasitics = "c", copied aside
.include build/extracted/cmcd_pa.c.spice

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
.endc
.end
