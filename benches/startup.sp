cmcd_pa started from zero: both supplies and the drive ramp up together over 20 ns, and the last 32 periods of 2.4 GHz are recorded after a further 220

* rated drive: an EMF of 0.18 V a side behind 25 ohm a side, -4.9 dBm available
.param emf = 0.18
.param ramp_time = 20n
.param vdrv = 2.0

* supplies, control and source, every one ramped from 0 V; the enables follow VDD_DRV at code 7
vpa vdd_pa 0 pwl(0 0 {ramp_time} {vdd})
vdrv vdd_drv 0 pwl(0 0 {ramp_time} {vdrv})
vpd pd 0 0
ven0 en0 0 pwl(0 0 {ramp_time} {vdrv})
ven1 en1 0 pwl(0 0 {ramp_time} {vdrv})
ven2 en2 0 pwl(0 0 {ramp_time} {vdrv})
ven3 en3 0 pwl(0 0 {ramp_time} {vdrv})
ven4 en4 0 pwl(0 0 {ramp_time} {vdrv})
ven5 en5 0 pwl(0 0 {ramp_time} {vdrv})
ven6 en6 0 pwl(0 0 {ramp_time} {vdrv})
vramp ramp 0 pwl(0 0 {ramp_time} 1)
bemfp emfp 0 v = {emf} * v(ramp) * sin(2 * pi * 2.4e9 * time)
bemfn emfn 0 v = -{emf} * v(ramp) * sin(2 * pi * 2.4e9 * time)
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
* the ramp is 48 periods; C5 and C6 charge from zero through the 15 ns gate bias, so the record
* waits six of those time constants (220 periods) after the ramp
let period = 1 / 2.4e9
let start = 268 * period
let stop = start + 32 * period
let step = period / 100
tran $&step $&stop $&start $&step
linearize v(loadp) v(loadn) v(outp) v(outn)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata startup.txt v(loadp) v(loadn) v(outp) v(outn)
.endc
.end
