cmcd output stage, ideal anti-phase gate drive, parallel tank across the drains, tt 27 C

.lib cornerMOShv.lib mos_tt
.temp 27

.param rload = 246.74
.csparam rload = {rload}

* supply and chokes
vpa vdd_pa 0 1.0
lchokep vdd_pa outp 100n
lchoken vdd_pa outn 100n

* tank (inductor q 100) and load
* ctank sits 0.57 pF below 1/(w^2 L) of ltank and the chokes, trimmed so that the drains
* cross zero at the gate crossing. the off switch's small-signal drain capacitance is only
* about 0.22 pF of this, and the rest comes with the switching edges.
ltank outp tank 1.6n
rtank tank outn 0.24
ctank outp outn 2.2p
rload outp outn {rload}

* switches, 600 um a side
xmp_1 outp gatep 0 0 sg13_hv_nmos w=300u l=0.45u ng=60
xmp_2 outp gatep 0 0 sg13_hv_nmos w=300u l=0.45u ng=60
xmn_1 outn gaten 0 0 sg13_hv_nmos w=300u l=0.45u ng=60
xmn_2 outn gaten 0 0 sg13_hv_nmos w=300u l=0.45u ng=60

* gate drive, 2.4 GHz, edges cross at 10 ps and 218.3 ps
vgatep gatep 0 pulse(0 2.5 0 20p 20p 188.3333p 416.6667p)
vgaten gaten 0 pulse(0 2.5 208.3333p 20p 20p 188.3333p 416.6667p)

.control
set num_threads=1
tran 2.0833333p 16.666667n 0 2.0833333p
linearize

* 200 points a cycle, 40 cycles
let index = vector(length(time))
let early = (index ge 6000) and (index lt 7000)
let late = index ge 7000
let window = index ge 6000
let points = mean(window) * length(time)

* drain peaks over cycles 30 to 35 and 35 to 40
let drain = v(outp) * (v(outp) ge v(outn)) + v(outn) * (v(outn) gt v(outp))
let peak_early = vecmax(drain * early)
let peak_late = vecmax(drain * late)
echo "peak_early = $&peak_early"
echo "peak_late = $&peak_late"

* load power over the last 10 cycles
let differential = v(outp) - v(outn)
let phase = 2 * pi * 2.4e9 * time
let inphase = 2 * mean(differential * cos(phase) * window) * length(time) / points
let quadrature = 2 * mean(differential * sin(phase) * window) * length(time) / points
let pout_fundamental = (inphase^2 + quadrature^2) / (2 * rload)
let pout_average = mean(differential^2 * window) * length(time) / points / rload
echo "pout_fundamental = $&pout_fundamental"
echo "pout_average = $&pout_average"

* switching instant, the differential voltage falling through zero as gatep rises
meas tran crossing when differential=0 fall=last
let offset = crossing - 416.6667p * floor(crossing / 416.6667p) - 10p
echo "crossing_offset = $&offset"
.endc
.end
