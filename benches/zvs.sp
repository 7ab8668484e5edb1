cmcd_pa switch drains at turn-on, 8 periods of 2.4 GHz after a settle of 110 periods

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
* the same settle as the tran bench, then 8 periods
let period = 1 / 2.4e9
let settle_cycles = 110
let start = settle_cycles * period
let stop = start + 8 * period
let step = period / 100
tran $&step $&stop $&start $&step
linearize
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata zvs.txt v(outp) v(gatep) v(outn) v(gaten)
.endc
.end
