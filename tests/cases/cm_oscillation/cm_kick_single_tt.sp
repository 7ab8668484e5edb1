output stage, common-mode kick, one 120-finger instance per switch, tt 27 C
* written by generate.py; edit that script, not this deck

.lib cornerMOShv.lib mos_tt
.temp 27

.subckt inductor_q10 a b l=1n
lseries a mid {l}
rseries mid b {2*3.141592653589793*2.4e9*l/10}
.ends

* supplies and gate bias
vpa vdd_pa 0 1.0
vdrv vdd_drv 0 2.5
vbias bias 0 1.0

* chokes and output network
xchokep outp vdd_pa inductor_q10 l=2.4n
xchoken outn vdd_pa inductor_q10 l=2.4n
csp outp loadp 2.65p
csn outn loadn 2.65p
rload loadp loadn 50
rbleedp loadp 0 20k
rbleedn loadn 0 20k

* driver inductors and gate coupling
xl1 drvp vdd_drv inductor_q10 l=3.6n
xl2 drvn vdd_drv inductor_q10 l=3.6n
c5 drvp gatep 6p
c6 drvn gaten 6p
rbiasp gatep bias 2k
rbiasn gaten bias 2k

* switches
xm8 outp gatep 0 0 sg13_hv_nmos w=600u l=0.45u ng=120
xm9 outn gaten 0 0 sg13_hv_nmos w=600u l=0.45u ng=120

* common-mode kick into the drains
ikickp 0 outp pulse(0 1m 1n 10p 10p 90p 1)
ikickn 0 outn pulse(0 1m 1n 10p 10p 90p 1)

.options reltol=1e-5 abstol=1e-15 vntol=1e-9 chgtol=1e-18
.control
set num_threads=1
tran 2p 60n 0 2p
linearize
let common_mode = (v(outp) + v(outn)) / 2
let ring = common_mode - common_mode[0]
let magnitude = abs(ring)
let envelope_2ns = vecmax(magnitude[750,1250])
let envelope_5ns = vecmax(magnitude[2000,3000])
let envelope_10ns = vecmax(magnitude[4500,5500])
let envelope_20ns = vecmax(magnitude[9500,10500])
let envelope_50ns = vecmax(magnitude[24500,25500])
let envelope_end = vecmax(magnitude[29000,30000])
print envelope_2ns envelope_5ns envelope_10ns envelope_20ns envelope_50ns envelope_end
meas tran early_start when ring=0 td=1.2n cross=1
meas tran early_stop when ring=0 td=1.2n cross=11
let early_frequency = 5 / (early_stop - early_start)
let late_offset = mean(ring[25000,30000])
print early_frequency late_offset
if envelope_50ns gt 1e-3
let late_ring = ring - late_offset
meas tran late_start when late_ring=0 td=50n cross=1
meas tran late_stop when late_ring=0 td=50n cross=21
let late_frequency = 10 / (late_stop - late_start)
print late_frequency
end
let drain = v(outp)
let gate = v(gatep)
let drain_peak = vecmax(drain[25000,30000])
let drain_valley = vecmin(drain[25000,30000])
let gate_peak = vecmax(gate[25000,30000])
let gate_valley = vecmin(gate[25000,30000])
print drain_peak drain_valley gate_peak gate_valley
.endc
.end
