cmcd_pa supply current with power-down asserted and no drive

.param vdrv = 2.0

* pd high at the driver supply, every leg enabled, inputs open through the block's coupling
vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {vdrv}
vpd pd 0 {vdrv}
ven0 en0 0 {vdrv}
ven1 en1 0 {vdrv}
ven2 en2 0 {vdrv}
ven3 en3 0 {vdrv}
ven4 en4 0 {vdrv}
ven5 en5 0 {vdrv}
ven6 en6 0 {vdrv}
rsourcep inp 0 25
rsourcen inn 0 25

xdut inp inn drvp drvn outp outn loadp loadn gatep gaten en0 en1 en2 en3 en4 en5 en6 pd vdd_drv 0 cmcd_pa

xl1 drvp vdd_drv inductor_q10 l=2.0n
xl2 drvn vdd_drv inductor_q10 l=2.0n
xchokep outp vdd_pa inductor_q10 l=1.7n
xchoken outn vdd_pa inductor_q10 l=1.7n
rload loadp loadn 50

.control
set num_threads=1
op
* the control sources carry no current at DC, so the two supplies are the whole draw
let pa_ua = -1e6 * i(vpa)
let drv_ua = -1e6 * i(vdrv)
let supply = pa_ua + drv_ua
echo "pa_supply_ua = $&pa_ua"
echo "drv_supply_ua = $&drv_ua"
echo "supply_ua = $&supply"
.endc
.end
