cmcd_pa stepped through control codes 0 to 7 at the rated input, then powered down

* rated drive: an EMF of 0.18 V a side behind 25 ohm a side, -4.9 dBm available
.param emf = 0.18
.param vdrv = 2.0

* supplies and source; the codes step every 12 periods after a settle of 110 at code 0,
* and pd rises after code 7, until the power-control logic drives them
vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdrv}
vpd pd 0 pwl(0 0 85.833333n 0 85.853333n {vdrv})
ven0 en0 0 pwl(0 0 50.833333n 0 50.853333n {vdrv})
ven1 en1 0 pwl(0 0 55.833333n 0 55.853333n {vdrv})
ven2 en2 0 pwl(0 0 60.833333n 0 60.853333n {vdrv})
ven3 en3 0 pwl(0 0 65.833333n 0 65.853333n {vdrv})
ven4 en4 0 pwl(0 0 70.833333n 0 70.853333n {vdrv})
ven5 en5 0 pwl(0 0 75.833333n 0 75.853333n {vdrv})
ven6 en6 0 pwl(0 0 80.833333n 0 80.853333n {vdrv})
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
let period = 1 / 2.4e9
let start = 110 * period
let stop = 338 * period
let step = period / 100
tran $&step $&stop $&start $&step
let load_power = (v(loadp) - v(loadn)) * i(vload)
let supply = -(i(vpa) + i(vdrv))

* output power over the last 8 periods of each code
meas tran p0 avg load_power from=4.750000e-08 to=5.083333e-08
meas tran p1 avg load_power from=5.250000e-08 to=5.583333e-08
meas tran p2 avg load_power from=5.750000e-08 to=6.083333e-08
meas tran p3 avg load_power from=6.250000e-08 to=6.583333e-08
meas tran p4 avg load_power from=6.750000e-08 to=7.083333e-08
meas tran p5 avg load_power from=7.250000e-08 to=7.583333e-08
meas tran p6 avg load_power from=7.750000e-08 to=8.083333e-08
meas tran p7 avg load_power from=8.250000e-08 to=8.583333e-08
let dbm0 = 10 * log10(p0 / 1e-3)
echo "pout_code0_dbm = $&dbm0"
let dbm1 = 10 * log10(p1 / 1e-3)
echo "pout_code1_dbm = $&dbm1"
let dbm2 = 10 * log10(p2 / 1e-3)
echo "pout_code2_dbm = $&dbm2"
let dbm3 = 10 * log10(p3 / 1e-3)
echo "pout_code3_dbm = $&dbm3"
let dbm4 = 10 * log10(p4 / 1e-3)
echo "pout_code4_dbm = $&dbm4"
let dbm5 = 10 * log10(p5 / 1e-3)
echo "pout_code5_dbm = $&dbm5"
let dbm6 = 10 * log10(p6 / 1e-3)
echo "pout_code6_dbm = $&dbm6"
let dbm7 = 10 * log10(p7 / 1e-3)
echo "pout_code7_dbm = $&dbm7"

* both supplies over the last 8 periods of the 132 after pd rises, because the currents of the
* chokes, L1 and L2 and of the bias capacitors take tens of nanoseconds to die away
meas tran pd_supply avg supply from=1.375000e-07 to=1.408333e-07
let pd_ua = 1e6 * pd_supply
echo "pd_supply_ua = $&pd_ua"
.endc
.end
