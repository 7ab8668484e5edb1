cmcd_pa with no drive: common-mode kicks of 1 mA and 10 uA into the drains, and their common-mode impedance, at codes 7 and 0 and two driver supplies

* the kick, the driver supply and the enable level are set again for each run below
.param kick = 1m
.param supply = 2.0
.param enable = 2.0

* supplies and control, and the source resistance with no EMF
vpa vdd_pa 0 {vdd}
vdrv vdd_drv 0 {supply}
vpd pd 0 0
ven0 en0 0 {enable}
ven1 en1 0 {enable}
ven2 en2 0 {enable}
ven3 en3 0 {enable}
ven4 en4 0 {enable}
ven5 en5 0 {enable}
ven6 en6 0 {enable}
rsourcep inp 0 25
rsourcen inn 0 25

xdut inp inn drvp drvn outp outn loadp loadn gatep gaten en0 en1 en2 en3 en4 en5 en6 pd vdd_drv 0 cmcd_pa

* driver inductors, chokes and the 50 ohm load
xl1 drvp vdd_drv inductor_q10 l=2.0n
xl2 drvn vdd_drv inductor_q10 l=2.0n
xchokep outp vdd_pa inductor_q10 l=1.7n
xchoken outn vdd_pa inductor_q10 l=1.7n
rload loadp loadn 50

* a 200 ps common-mode kick at 1 ns into both drains, and 1 A of ac current into each for the impedance
ikickp 0 outp dc 0 ac 1 pulse(0 {kick} 1n 10p 10p 180p 1)
ikickn 0 outn dc 0 ac 1 pulse(0 {kick} 1n 10p 10p 180p 1)

* a 10 uA kick rings at about 0.1 mV, so the solver's voltage tolerance is tightened under it
.options vntol=1e-9 abstol=1e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* code 7, VDD_DRV 2.0 V
alterparam supply = 2.0
alterparam enable = 2.0
alterparam kick = 1m
reset
ac lin 1901 0.5g 10g
wrdata cm_impedance_code7_nominal.txt v(outp)
tran 2p 21.4n 0 2p
linearize v(outp) v(outn)
wrdata cm_kick_1ma_code7_nominal.txt v(outp) v(outn)
alterparam kick = 10u
reset
tran 2p 21.4n 0 2p
linearize v(outp) v(outn)
wrdata cm_kick_10ua_code7_nominal.txt v(outp) v(outn)
* code 7, VDD_DRV 2.2 V
alterparam supply = 2.2
alterparam enable = 2.2
alterparam kick = 1m
reset
ac lin 1901 0.5g 10g
wrdata cm_impedance_code7_high.txt v(outp)
tran 2p 21.4n 0 2p
linearize v(outp) v(outn)
wrdata cm_kick_1ma_code7_high.txt v(outp) v(outn)
alterparam kick = 10u
reset
tran 2p 21.4n 0 2p
linearize v(outp) v(outn)
wrdata cm_kick_10ua_code7_high.txt v(outp) v(outn)
* code 0, VDD_DRV 2.0 V
alterparam supply = 2.0
alterparam enable = 0
alterparam kick = 1m
reset
ac lin 1901 0.5g 10g
wrdata cm_impedance_code0_nominal.txt v(outp)
tran 2p 21.4n 0 2p
linearize v(outp) v(outn)
wrdata cm_kick_1ma_code0_nominal.txt v(outp) v(outn)
alterparam kick = 10u
reset
tran 2p 21.4n 0 2p
linearize v(outp) v(outn)
wrdata cm_kick_10ua_code0_nominal.txt v(outp) v(outn)
* code 0, VDD_DRV 2.2 V
alterparam supply = 2.2
alterparam enable = 0
alterparam kick = 1m
reset
ac lin 1901 0.5g 10g
wrdata cm_impedance_code0_high.txt v(outp)
tran 2p 21.4n 0 2p
linearize v(outp) v(outn)
wrdata cm_kick_1ma_code0_high.txt v(outp) v(outn)
alterparam kick = 10u
reset
tran 2p 21.4n 0 2p
linearize v(outp) v(outn)
wrdata cm_kick_10ua_code0_high.txt v(outp) v(outn)
.endc
.end
