* cmcd_pa: 2.4 GHz current-mode class-D driver and output stage
* the switches are 120 one-finger devices each, written with the kit's m, because one
* instance of 120 fingers carries the model's 35 ohm gate resistance once, undivided
.subckt cmcd_pa inp inn drvp drvn outp outn loadp loadn gatep gaten en0 en1 en2 en3 en4 en5 en6 pd vdd_drv vss

* reference: a beta multiplier, so that its current holds over VDD_DRV and the corners
XMRP vp vp vdd_drv vdd_drv sg13_hv_pmos w=74u l=1u ng=10
XMRQ vn vp vdd_drv vdd_drv sg13_hv_pmos w=74u l=1u ng=10
XMRA vn vn vss vss sg13_hv_nmos w=54u l=1u ng=5
XMRB vp vn rs vss sg13_hv_nmos w=216u l=1u ng=24
XRS rs vss vss rppd w=2u l=3.6u

* start-up: while vn is low, start pulls vp down; the weak pull-up of start draws 1.0 to 1.8 uA
XMSP start pd vdd_drv vdd_drv sg13_hv_pmos w=0.5u l=10u ng=1
XMSN start vn vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMSS vp start vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* power-down stops the reference and holds its mirrors off
XMOFFR vn pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMOFFS start pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMIPDP pdb pd vdd_drv vdd_drv sg13_hv_pmos w=2u l=0.45u ng=1
XMIPDN pdb pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMPUP vp pdb vdd_drv vdd_drv sg13_hv_pmos w=20u l=0.45u ng=2

* input coupling, and the mirror inputs fed from the reference and pulled down at power-down
XC1 inp g1p cap_cmim w=63u l=63u
XC2 inn g1n cap_cmim w=63u l=63u
XMO1P g1p vp vdd_drv vdd_drv sg13_hv_pmos w=243u l=1u ng=27
XMO1N g1n vp vdd_drv vdd_drv sg13_hv_pmos w=243u l=1u ng=27
XMOFF1P g1p pd vss vss sg13_hv_nmos w=4u l=0.45u ng=1
XMOFF1N g1n pd vss vss sg13_hv_nmos w=4u l=0.45u ng=1

* driver mirror, positive side: M1 the diode, M2 a fixed part and seven legs, each cascoded
XM1 g1p g1p tail vss sg13_hv_nmos w=60u l=0.45u ng=6
XM2F fixp g1p tail vss sg13_hv_nmos w=60u l=0.45u ng=6
XM2C drvp vcas fixp vss sg13_hv_nmos w=30u l=0.45u ng=6
XM2L0 legp0 g1p tail vss sg13_hv_nmos w=60u l=0.45u ng=6
XM2K0 drvp cas0 legp0 vss sg13_hv_nmos w=30u l=0.45u ng=6
XM2L1 legp1 g1p tail vss sg13_hv_nmos w=60u l=0.45u ng=6
XM2K1 drvp cas1 legp1 vss sg13_hv_nmos w=30u l=0.45u ng=6
XM2L2 legp2 g1p tail vss sg13_hv_nmos w=60u l=0.45u ng=6
XM2K2 drvp cas2 legp2 vss sg13_hv_nmos w=30u l=0.45u ng=6
XM2L3 legp3 g1p tail vss sg13_hv_nmos w=60u l=0.45u ng=6
XM2K3 drvp cas3 legp3 vss sg13_hv_nmos w=30u l=0.45u ng=6
XM2L4 legp4 g1p tail vss sg13_hv_nmos w=60u l=0.45u ng=6
XM2K4 drvp cas4 legp4 vss sg13_hv_nmos w=30u l=0.45u ng=6
XM2L5 legp5 g1p tail vss sg13_hv_nmos w=60u l=0.45u ng=6
XM2K5 drvp cas5 legp5 vss sg13_hv_nmos w=30u l=0.45u ng=6
XM2L6 legp6 g1p tail vss sg13_hv_nmos w=60u l=0.45u ng=6
XM2K6 drvp cas6 legp6 vss sg13_hv_nmos w=30u l=0.45u ng=6

* driver mirror, negative side: M3 the diode, M4 as M2
XM3 g1n g1n tail vss sg13_hv_nmos w=60u l=0.45u ng=6
XM4F fixn g1n tail vss sg13_hv_nmos w=60u l=0.45u ng=6
XM4C drvn vcas fixn vss sg13_hv_nmos w=30u l=0.45u ng=6
XM4L0 legn0 g1n tail vss sg13_hv_nmos w=60u l=0.45u ng=6
XM4K0 drvn cas0 legn0 vss sg13_hv_nmos w=30u l=0.45u ng=6
XM4L1 legn1 g1n tail vss sg13_hv_nmos w=60u l=0.45u ng=6
XM4K1 drvn cas1 legn1 vss sg13_hv_nmos w=30u l=0.45u ng=6
XM4L2 legn2 g1n tail vss sg13_hv_nmos w=60u l=0.45u ng=6
XM4K2 drvn cas2 legn2 vss sg13_hv_nmos w=30u l=0.45u ng=6
XM4L3 legn3 g1n tail vss sg13_hv_nmos w=60u l=0.45u ng=6
XM4K3 drvn cas3 legn3 vss sg13_hv_nmos w=30u l=0.45u ng=6
XM4L4 legn4 g1n tail vss sg13_hv_nmos w=60u l=0.45u ng=6
XM4K4 drvn cas4 legn4 vss sg13_hv_nmos w=30u l=0.45u ng=6
XM4L5 legn5 g1n tail vss sg13_hv_nmos w=60u l=0.45u ng=6
XM4K5 drvn cas5 legn5 vss sg13_hv_nmos w=30u l=0.45u ng=6
XM4L6 legn6 g1n tail vss sg13_hv_nmos w=60u l=0.45u ng=6
XM4K6 drvn cas6 legn6 vss sg13_hv_nmos w=30u l=0.45u ng=6

* the mirror rows' end dummies, every terminal on the row's source
XD1 tail tail tail vss sg13_hv_nmos w=40u l=0.45u ng=4
XD2 vss vss vss vss sg13_hv_nmos w=80u l=0.45u ng=4

* tail current: M5 fed from the reference, M6 mirrors it 18 times,
* drawn as two halves, one under each driver mirror
XMO3 g5 vp vdd_drv vdd_drv sg13_hv_pmos w=250u l=1u ng=25
XM5A g5 g5 vss vss sg13_hv_nmos w=40u l=0.45u ng=2
XM5B g5 g5 vss vss sg13_hv_nmos w=40u l=0.45u ng=2
XM6A tail g5 vss vss sg13_hv_nmos w=720u l=0.45u ng=36
XM6B tail g5 vss vss sg13_hv_nmos w=720u l=0.45u ng=36
XMOFF5 g5 pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* cascode bias: two diode units in a stack
XMPDC refc pd vdd_drv vdd_drv sg13_hv_pmos w=4u l=0.45u ng=1
XRC refc vcas vss rppd w=2u l=5u
XMB2 vcas vcas stack vss sg13_hv_nmos w=6u l=0.45u ng=1
XMB1 stack stack vss vss sg13_hv_nmos w=6u l=0.45u ng=1
XMOFFC vcas pd vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XCC vcas vss cap_cmim w=30u l=30u

* leg switches: en high connects the leg's cascode gate to vcas, en low pulls it to vss
XMI0P enb0 en0 vdd_drv vdd_drv sg13_hv_pmos w=2u l=0.45u ng=1
XMI0N enb0 en0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMS0P cas0 enb0 vcas vdd_drv sg13_hv_pmos w=4u l=0.45u ng=1
XMS0N cas0 enb0 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMI1P enb1 en1 vdd_drv vdd_drv sg13_hv_pmos w=2u l=0.45u ng=1
XMI1N enb1 en1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMS1P cas1 enb1 vcas vdd_drv sg13_hv_pmos w=4u l=0.45u ng=1
XMS1N cas1 enb1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMI2P enb2 en2 vdd_drv vdd_drv sg13_hv_pmos w=2u l=0.45u ng=1
XMI2N enb2 en2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMS2P cas2 enb2 vcas vdd_drv sg13_hv_pmos w=4u l=0.45u ng=1
XMS2N cas2 enb2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMI3P enb3 en3 vdd_drv vdd_drv sg13_hv_pmos w=2u l=0.45u ng=1
XMI3N enb3 en3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMS3P cas3 enb3 vcas vdd_drv sg13_hv_pmos w=4u l=0.45u ng=1
XMS3N cas3 enb3 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMI4P enb4 en4 vdd_drv vdd_drv sg13_hv_pmos w=2u l=0.45u ng=1
XMI4N enb4 en4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMS4P cas4 enb4 vcas vdd_drv sg13_hv_pmos w=4u l=0.45u ng=1
XMS4N cas4 enb4 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMI5P enb5 en5 vdd_drv vdd_drv sg13_hv_pmos w=2u l=0.45u ng=1
XMI5N enb5 en5 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMS5P cas5 enb5 vcas vdd_drv sg13_hv_pmos w=4u l=0.45u ng=1
XMS5N cas5 enb5 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMI6P enb6 en6 vdd_drv vdd_drv sg13_hv_pmos w=2u l=0.45u ng=1
XMI6N enb6 en6 vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMS6P cas6 enb6 vcas vdd_drv sg13_hv_pmos w=4u l=0.45u ng=1
XMS6N cas6 enb6 vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* switch gate bias: M7 a scaled copy of the switch, fed from the reference
XMO4 bias vp vdd_drv vdd_drv sg13_hv_pmos w=46u l=1u ng=5
XM7 bias bias vss vss sg13_hv_nmos w=10u l=0.45u ng=2
XMOFF7 bias pd vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XCB bias vss cap_cmim w=30u l=30u

* common-mode damper of the driver outputs: the differential signal sees only the two
* capacitors, because dmid is its virtual ground
XCDP drvp dmid cap_cmim w=20u l=20u
XCDN drvn dmid cap_cmim w=20u l=20u
XRDM dmid vss vss rppd w=6u l=1u

* gate coupling and bias resistors, and the gates' pull-downs for power-down
XC5A drvp gatep cap_cmim w=40u l=40u
XC5B drvp gatep cap_cmim w=40u l=40u
XC5C drvp gatep cap_cmim w=40u l=40u
XC5D drvp gatep cap_cmim w=40u l=40u
XC6A drvn gaten cap_cmim w=40u l=40u
XC6B drvn gaten cap_cmim w=40u l=40u
XC6C drvn gaten cap_cmim w=40u l=40u
XC6D drvn gaten cap_cmim w=40u l=40u
XR5 gatep bias vss rppd w=2u l=10.3u
XR6 gaten bias vss rppd w=2u l=10.3u
XMOFFGP gatep pd vss vss sg13_hv_nmos w=10u l=0.45u ng=2
XMOFFGN gaten pd vss vss sg13_hv_nmos w=10u l=0.45u ng=2

* switches, and the pair's own substrate tie under their common source, both ends on vss
XT1 vss vss ptap1 w=221.3u l=0.78u
XM8 outp gatep vss vss sg13_hv_nmos w=5u l=0.45u ng=1 m=120
XM9 outn gaten vss vss sg13_hv_nmos w=5u l=0.45u ng=1 m=120

* tank in two halves, its centre tap damped to vss
XCTP outp ctm cap_cmim w=20u l=20u
XCTN outn ctm cap_cmim w=20u l=20u
XRCT ctm vss vss rppd w=4u l=1.3u

* series step-up network and bleed resistors
XCSP outp loadp cap_cmim w=42u l=42u
XCSN outn loadn cap_cmim w=42u l=42u
XRBP loadp vss vss rppd w=1u l=78u
XRBN loadn vss vss rppd w=1u l=78u

.ends cmcd_pa
