cmcd_pa at every control code from 7 down to 0, each held 16 periods after a settle of 110 at code 7

* rated drive: an EMF of 0.18 V a side behind 25 ohm a side, -4.9 dBm available
.param emf = 0.18
.param vdrv = 2.0

* supplies and source; the codes step down so that each leg turns off from a settled drive,
* and v(code) holds the code for the record
vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdrv}
vpd pd 0 0
ven0 en0 0 pwl(0 {vdrv} 92.500000n {vdrv} 92.520000n 0)
ven1 en1 0 pwl(0 {vdrv} 85.833333n {vdrv} 85.853333n 0)
ven2 en2 0 pwl(0 {vdrv} 79.166667n {vdrv} 79.186667n 0)
ven3 en3 0 pwl(0 {vdrv} 72.500000n {vdrv} 72.520000n 0)
ven4 en4 0 pwl(0 {vdrv} 65.833333n {vdrv} 65.853333n 0)
ven5 en5 0 pwl(0 {vdrv} 59.166667n {vdrv} 59.186667n 0)
ven6 en6 0 pwl(0 {vdrv} 52.500000n {vdrv} 52.520000n 0)
vcode code 0 pwl(0 7 52.500000n 7 52.520000n 6 59.166667n 6 59.186667n 5 65.833333n 5 65.853333n 4 72.500000n 4 72.520000n 3 79.166667n 3 79.186667n 2 85.833333n 2 85.853333n 1 92.500000n 1 92.520000n 0)
vemfp emfp 0 sin(0 {emf} 2.4g)
vemfn emfn 0 sin(0 {-emf} 2.4g)
rsourcep emfp inp 25
rsourcen emfn inn 25

xdut inp inn drvp drvn outp outn loadp loadn gatep gaten en0 en1 en2 en3 en4 en5 en6 pd vdd_drv 0 cmcd_pa

* driver inductors, chokes and the 50 ohm load
xl1 drvp vdd_drv inductor_q10 l=2.0n
xl2 drvn vdd_drv inductor_q10 l=2.0n
xchokep outp vdd_pa inductor_q10 l=1.7n
xchoken outn vdd_pa inductor_q10 l=1.7n
rload loadp loadn 50

.control
set num_threads=1
* the switch gates' mean lags a code step with the gate bias, which makes a lower code's trough
* deeper than when settled, so each code's window reads high rather than low
let period = 1 / 2.4e9
let start = 110 * period
let stop = 238 * period
let step = period / 100
tran $&step $&stop $&start $&step
linearize
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata nodes.txt v(xdut.bias) v(xdut.cas0) v(xdut.cas1) v(xdut.cas2) v(xdut.cas3) v(xdut.cas4) v(xdut.cas5) v(xdut.cas6) v(drvn) v(drvp) v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(xdut.enb0) v(xdut.enb1) v(xdut.enb2) v(xdut.enb3) v(xdut.enb4) v(xdut.enb5) v(xdut.enb6) v(xdut.fixn) v(xdut.fixp) v(xdut.g1n) v(xdut.g1p) v(xdut.g5) v(gaten) v(gatep) v(xdut.legn0) v(xdut.legn1) v(xdut.legn2) v(xdut.legn3) v(xdut.legn4) v(xdut.legn5) v(xdut.legn6) v(xdut.legp0) v(xdut.legp1) v(xdut.legp2) v(xdut.legp3) v(xdut.legp4) v(xdut.legp5) v(xdut.legp6) v(outn) v(outp) v(pd) v(xdut.pdb) v(xdut.refc) v(xdut.rs) v(xdut.stack) v(xdut.start) v(xdut.tail) v(xdut.vcas) v(vdd_drv) v(xdut.vn) v(xdut.vp) v(code)
.endc
.end
