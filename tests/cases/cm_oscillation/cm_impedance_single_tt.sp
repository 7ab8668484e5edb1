output stage, common-mode impedance at the drains, one 120-finger instance per switch, tt 27 C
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

* test current into the drains
iacp 0 outp dc 0 ac 1
iacn 0 outn dc 0 ac 1 0

.control
set num_threads=1
ac lin 1901 0.5g 10g
let resistance = real(v(outp))
let reactance = imag(v(outp))
let least_resistance = vecmin(resistance)
print least_resistance
meas ac resonance_frequency when reactance=0 fall=1
meas ac resonant_resistance find resistance when reactance=0 fall=1
if least_resistance lt 0
meas ac negative_onset when resistance=0 cross=1
end
.endc
.end
