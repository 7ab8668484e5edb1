cmcd_pa driver two-port from 1 to 20 GHz, inputs to drvp and drvn, with the output stage attached

.param vdrv = 2.0

* supplies and control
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

xdut inp inn drvp drvn outp outn loadp loadn gatep gaten en0 en1 en2 en3 en4 en5 en6 pd vdd_drv 0 cmcd_pa

* the inputs are AC coupled in the block; the driver outputs keep their bias through L1 and L2,
* so those ports reach them through a DC block
v1 inp 0 dc 0 ac 1 portnum 1 z0 50
v2 inn 0 dc 0 ac 1 portnum 2 z0 50
v3 port3 0 dc 0 ac 1 portnum 3 z0 50
v4 port4 0 dc 0 ac 1 portnum 4 z0 50
cblock3 port3 drvp 1u
cblock4 port4 drvn 1u

* driver inductors, chokes and load
xl1 drvp vdd_drv inductor_q10 l=2.0n
xl2 drvn vdd_drv inductor_q10 l=2.0n
xchokep outp vdd_pa inductor_q10 l=1.7n
xchoken outn vdd_pa inductor_q10 l=1.7n
rload loadp loadn 50

.control
set num_threads=1
* 1 to 20.5 GHz, so that the sweep covers the whole band
sp lin 196 1g 20.5g
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata sp.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
