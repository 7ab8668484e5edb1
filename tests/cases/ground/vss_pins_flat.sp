vss resistance of cmcd_pa between the same two pins as vss_pins.sp, on Magic's own netlist
* run once on /tmp/work/before/rc/log/cells/cmcd_pa/rc/flat.spice, the core before the rework, copied beside this deck

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.include flat.spice

* Magic names vss label51x; every other port floats, so no device carries current
xdut f60 f61 f58 f59 f55 f56 f52 f62 f63 f64 f65 f30 f33 f36 f39 f42 f45 f48 f22 f0 f1 f2 f3 f4 f5
+ f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f23 f24 f25 f26 f27 f28 f29 f31 f32
+ f34 f35 f37 f38 f40 f41 f43 f44 f46 f47 f49 f50 ring flat
.option rshunt=1e12

* every node of the Metal1 pin at (0, -350.64) to ground
vring0 ring 0 0
vring1 xdut.label51x.n20 0 0

* every node of the TopMetal1 pin at (0, -11.235) to the source
ibus 0 bus 1
vbus0 bus xdut.label51x.n2246 0
vbus1 bus xdut.label51x.n2247 0
vbus2 bus xdut.label51x.n3204 0
vbus3 bus xdut.label51x.n3205 0
vbus4 bus xdut.label51x.n3206 0
vbus5 bus xdut.label51x.n3580 0
vbus6 bus xdut.label51x.n3581 0
vbus7 bus xdut.label51x.n3582 0
vbus8 bus xdut.label51x.n4706 0
vbus9 bus xdut.label51x.n4707 0
vbus10 bus xdut.label51x.n4708 0
vbus11 bus xdut.label51x.n4709 0
vbus12 bus xdut.label51x.n4710 0
vbus13 bus xdut.label51x.n4711 0
vbus14 bus xdut.label51x.n5162 0

.control
set num_threads=1
op
let ohm = v(bus) / (i(vring0) + i(vring1))
echo "bus_to_ring_ohm = $&ohm"
.endc
.end
