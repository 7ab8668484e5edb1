cmcd_pa at 5 input levels from -8 dB to 0 dB about the rated drive, 24 periods each after a settle of 110
* written by benches/sweep_levels.py from tran.sp; edit those, not this deck

* rated drive: an EMF of 0.18 V a side behind 25 ohm a side, -4.9 dBm available
.param emf = 0.18

* supplies, control and source
vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 2.5
vpd pd 0 0
ven0 en0 0 2.5
ven1 en1 0 2.5
ven2 en2 0 2.5
ven3 en3 0 2.5
ven4 en4 0 2.5
ven5 en5 0 2.5
ven6 en6 0 2.5
* the EMF amplitude steps at the start of each window
vlevel level 0 pwl(0 {emf * 0.398107} 55.833333n {emf * 0.398107} 55.853333n {emf * 0.501187} 65.833333n {emf * 0.501187} 65.853333n {emf * 0.630957} 75.833333n {emf * 0.630957} 75.853333n {emf * 0.794328} 85.833333n {emf * 0.794328} 85.853333n {emf * 1.000000})
bemfp emfp 0 v = v(level) * sin(2 * pi * 2.4e9 * time)
bemfn emfn 0 v = -v(level) * sin(2 * pi * 2.4e9 * time)
rsourcep emfp inp 25
rsourcen emfn inn 25

xdut inp inn drvp drvn outp outn loadp loadn gatep gaten en0 en1 en2 en3 en4 en5 en6 pd vdd_drv 0 cmcd_pa

* driver inductors, chokes and the 50 ohm load with its current probe
xl1 drvp vdd_drv inductor_q10 l=3.6n
xl2 drvn vdd_drv inductor_q10 l=3.6n
xchokep outp vdd_pa inductor_q10 l=1.8n
xchoken outn vdd_pa inductor_q10 l=1.8n
vload loadp loadx 0
rload loadx loadn 50

.control
set num_threads=1
* record from the first window on, at 100 samples a period
let period = 1 / 2.4e9
let start = 110 * period
let stop = start + 5 * 24 * period
let step = period / 100
tran $&step $&stop $&start $&step
linearize
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata sweep.txt v(loadp) v(loadn)
.endc
.end
