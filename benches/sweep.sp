cmcd_pa input sweep at 6 levels from -20 dB to 0 dB about the rated drive, each 110 periods of settle and 32 measured
* written by benches/sweep_levels.py from tran.sp; edit those, not this deck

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
* the EMF amplitude steps at the start of each window, and level_db holds its level in dB
vlevel level 0 pwl(0 {emf * 0.100000} 59.166667n {emf * 0.100000} 59.186667n {emf * 0.158489} 118.333333n {emf * 0.158489} 118.353333n {emf * 0.251189} 177.500000n {emf * 0.251189} 177.520000n {emf * 0.398107} 236.666667n {emf * 0.398107} 236.686667n {emf * 0.630957} 295.833333n {emf * 0.630957} 295.853333n {emf * 1.000000})
vleveldb level_db 0 pwl(0 -20 59.166667n -20 59.186667n -16 118.333333n -16 118.353333n -12 177.500000n -12 177.520000n -8 236.666667n -8 236.686667n -4 295.833333n -4 295.853333n 0)
bemfp emfp 0 v = v(level) * sin(2 * pi * 2.4e9 * time)
bemfn emfn 0 v = -v(level) * sin(2 * pi * 2.4e9 * time)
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
* every level settles for three time constants of the gate bias (15 ns) before it is measured,
* and the first window starts from the operating point
let period = 1 / 2.4e9
let stop = 6 * 142 * period
let step = period / 100
tran $&step $&stop 0 $&step
linearize
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata sweep.txt v(loadp) v(loadn) v(outp) v(outn) v(level_db)
.endc
.end
