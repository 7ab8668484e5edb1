output stage driven from a 50 ohm source through the gate coupling capacitors, tt 27 C

.lib cornerMOShv.lib mos_tt
.temp 27
.include inductor_q10.spice

* supplies
vpa vdd_pa 0 1.0
vdrv vdd_drv 0 2.5

* gate bias from the driver supply, 1.0 V
rtop vdd_drv bias 1.5k
rbottom bias 0 1k
cbias bias 0 20p

* differential source, 2 x 25 ohm, EMF amplitude 1.4 V a side
vemfp emfp 0 sin(0 1.4 2.4g)
vemfn emfn 0 sin(0 -1.4 2.4g)
rsourcep emfp drvp 25
rsourcen emfn drvn 25

* gate coupling and bias, a time constant of about 2 kohm x 7 pF
c5 drvp gatep 6p
c6 drvn gaten 6p
rbiasp gatep bias 2k
rbiasn gaten bias 2k

* switches, 600 um each
xm8_1 outp gatep 0 0 sg13_hv_nmos w=100u l=0.45u ng=20
xm8_2 outp gatep 0 0 sg13_hv_nmos w=100u l=0.45u ng=20
xm8_3 outp gatep 0 0 sg13_hv_nmos w=100u l=0.45u ng=20
xm8_4 outp gatep 0 0 sg13_hv_nmos w=100u l=0.45u ng=20
xm8_5 outp gatep 0 0 sg13_hv_nmos w=100u l=0.45u ng=20
xm8_6 outp gatep 0 0 sg13_hv_nmos w=100u l=0.45u ng=20
xm9_1 outn gaten 0 0 sg13_hv_nmos w=100u l=0.45u ng=20
xm9_2 outn gaten 0 0 sg13_hv_nmos w=100u l=0.45u ng=20
xm9_3 outn gaten 0 0 sg13_hv_nmos w=100u l=0.45u ng=20
xm9_4 outn gaten 0 0 sg13_hv_nmos w=100u l=0.45u ng=20
xm9_5 outn gaten 0 0 sg13_hv_nmos w=100u l=0.45u ng=20
xm9_6 outn gaten 0 0 sg13_hv_nmos w=100u l=0.45u ng=20

* chokes and output network
xchokep outp vdd_pa inductor_q10 l=2.4n
xchoken outn vdd_pa inductor_q10 l=2.4n
csp outp loadp 2.65p
csn outn loadn 2.65p
vload loadp loadx 0
rload loadx loadn 50
rbleedp loadp 0 20k
rbleedn loadn 0 20k

.options reltol=1e-4
.control
set num_threads=1
* settle in carrier periods, then a record of 32 periods at 200 samples a period
let settle_cycles = 100
let period = 1 / 2.4e9
let start = settle_cycles * period
let stop = start + 32 * period
let step = period / 200
tran $&step $&stop $&start $&step
linearize
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata record.txt v(loadp) v(loadn) i(vload) v(vdd_pa) i(vpa) v(vdd_drv) i(vdrv) v(emfp) v(emfn) v(outp) v(gatep) v(outn) v(gaten)
.endc
.end
