common-mode loop of the output stage opened at the switches' gm, linear elements only

.param gm = 57.7m
.param cgd = 0.245p
.param cgs = 0.96p
.param cdb = 0.163p
.param cdrv = 0.16p
.param l_driver = 2.4e-9

* the test source drives gm, and the gate voltage that returns is the loop gain
vtest control 0 dc 0 ac 1
gswitch drain 0 control 0 {gm}

* drain: choke with its Q = 10 resistance, junction, and one tank half into the centre tap,
* whose 102 ohm carries both halves' common-mode current
lchoke drain choke 1.8e-9
rchoke choke 0 {2 * 3.141592653589793 * 2.4e9 * 1.8e-9 / 10}
cjunction drain 0 {cdb}
ctank drain tank 0.6p
rtank tank 0 204

cfeedback drain gate {cgd}

* gate: Cgs, the bias resistor to the decoupled bias node, and C5 to drvp
cinput gate 0 {cgs}
rbias gate 0 2k
c5 gate drv 6.1p

* drvp: L1 with its Q = 10 resistance, the cascode drains, and the damper of 0.60 pF into 2 x 55 ohm
ldriver drv driverx {l_driver}
rdriver driverx 0 {2 * 3.141592653589793 * 2.4e9 * l_driver / 10}
ccascode drv 0 {cdrv}
cdamp drv damp 0.6p
rdamp damp 0 110

.control
set num_threads=1
ac lin 1 2.4g 2.4g
let loop_real = real(v(gate))
let loop_imag = imag(v(gate))
print loop_real loop_imag
.endc
.end
