cmcd_pa driven at the rated input, 32 periods of 2.4 GHz after a settle of 110 periods

* rated drive: an EMF of 0.18 V a side behind 25 ohm a side, -4.9 dBm available
.param emf = 0.18
.param vdrv = 2.0

* supplies, control and source
vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdrv}
vpd pd 0 0
ven0 en0 0 {vdrv}
ven1 en1 0 {vdrv}
ven2 en2 0 {vdrv}
ven3 en3 0 {vdrv}
ven4 en4 0 {vdrv}
ven5 en5 0 {vdrv}
ven6 en6 0 {vdrv}
vemfp emfp 0 sin(0 {emf} 2.4g)
vemfn emfn 0 sin(0 {-emf} 2.4g)
rsourcep emfp inp 25
rsourcen emfn inn 25

xdut inp inn drvp drvn outp outn loadp loadn gatep gaten en0 en1 en2 en3 en4 en5 en6 pd vdd_drv 0 cmcd_pa

* driver inductors, chokes and the 50 ohm load with its current probe
xl1 drvp vdd_drv inductor_q10 l=2.0n
xl2 drvn vdd_drv inductor_q10 l=2.0n
xchokep outp vdd_pa inductor_q10 l=1.7n
xchoken outn vdd_pa inductor_q10 l=1.7n
vload loadp loadx 0
rload loadx loadn 50

.control
set num_threads=1
* settle for three time constants of the gate bias (1.4 kohm with C5 and the gate, 15 ns), then 32 periods
let period = 1 / 2.4e9
let settle_cycles = 110
let start = settle_cycles * period
let stop = start + 32 * period
let step = period / 100
tran $&step $&stop $&start $&step
linearize
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata record.txt v(loadp) v(loadn) i(vload) v(vdd_pa) i(vpa) v(vdd_drv) i(vdrv) v(emfp) v(emfn) v(outp) v(gatep) v(outn) v(gaten)
wrdata nodes.txt v(xdut.bias) v(xdut.cas0) v(xdut.cas1) v(xdut.cas2) v(xdut.cas3) v(xdut.cas4) v(xdut.cas5) v(xdut.cas6) v(drvn) v(drvp) v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.enb4) v(xdut.enb5) v(xdut.enb6) v(xdut.fixn) v(xdut.fixp) v(xdut.g1n) v(xdut.g1p) v(xdut.g5) v(gaten) v(gatep) v(xdut.legn0) v(xdut.legn1) v(xdut.legn2) v(xdut.legn3) v(xdut.legn4) v(xdut.legn5) v(xdut.legn6) v(xdut.legp0) v(xdut.legp1) v(xdut.legp2) v(xdut.legp3) v(xdut.legp4) v(xdut.legp5) v(xdut.legp6) v(outn) v(outp) v(pd) v(xdut.pdb) v(xdut.refc) v(xdut.rs) v(xdut.stack) v(xdut.start) v(xdut.tail) v(xdut.vcas) v(vdd_drv) v(xdut.vn) v(xdut.vp)
.endc
.end
