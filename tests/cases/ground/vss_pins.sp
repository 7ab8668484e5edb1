vss resistance of cmcd_pa from the source bus pin to the Metal1 ring pin, on signoff's RC netlist
* run once on /tmp/work/before/rc/out/cmcd_pa.spice, the core before the rework, copied beside this deck

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.include cmcd_pa.spice

* every port but vss floats, so no device carries current
xdut inp inn drvp drvn outp outn loadp loadn gatep gaten en0 en1 en2 en3 en4 en5 en6 pd vdd_drv vss cmcd_pa
.option rshunt=1e12

* signoff's reduction keeps one node in each pin box: vss in the Metal1 box at (0, -350.64)
* and vss__label51xn3205 in the TopMetal1 box at (0, -11.235)
vring vss 0 0
ibus 0 bus 1
vbus bus xdut.vss__label51xn3205 0

.control
set num_threads=1
op
let ohm = v(bus) / i(vring)
echo "bus_to_ring_ohm = $&ohm"
.endc
.end
