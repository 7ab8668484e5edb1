cmcd_pa operating point at code 7 with no drive, tt 27 C

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include ../../../cells/cmcd_pa.spice

vpa vdd_pa 0 1.0
vdrv vdd_drv 0 2.5
vpd pd 0 0
ven0 en0 0 2.5
ven1 en1 0 2.5
ven2 en2 0 2.5
ven3 en3 0 2.5
ven4 en4 0 2.5
ven5 en5 0 2.5
ven6 en6 0 2.5
rsourcep inp 0 25
rsourcen inn 0 25
xdut inp inn drvp drvn outp outn loadp loadn gatep gaten en0 en1 en2 en3 en4 en5 en6 pd vdd_drv 0 cmcd_pa
lchokep outp vdd_pa 1.8n
lchoken outn vdd_pa 1.8n
l1 drvp vdd_drv 3.6n
l2 drvn vdd_drv 3.6n
rload loadp loadn 50

.control
set num_threads=1
op
let tail = v(xdut.tail)
let vcas = v(xdut.vcas)
let bias = v(xdut.bias)
let reference_ma = 1e3 * @n.xdut.xm5.nsg13_hv_nmos[ids]
let tail_ma = 1e3 * @n.xdut.xm6.nsg13_hv_nmos[ids]
let diode_ma = 1e3 * @n.xdut.xm1.nsg13_hv_nmos[ids]
let switch_ma = 1e3 * @n.xdut.xm8.nsg13_hv_nmos[ids]
let switch_gm_ms = 1e3 * @n.xdut.xm8.nsg13_hv_nmos[gm]
* drain junction and gate-drain overlap of one switch, all 120 fingers
let drain_pf = 1e12 * (@n.xdut.xm8.nsg13_hv_nmos[cjd] + @n.xdut.xm8.nsg13_hv_nmos[cgdol])
echo "tail = $&tail"
echo "vcas = $&vcas"
echo "bias = $&bias"
echo "reference_ma = $&reference_ma"
echo "tail_ma = $&tail_ma"
echo "diode_ma = $&diode_ma"
echo "switch_ma = $&switch_ma"
echo "switch_gm_ms = $&switch_gm_ms"
echo "drain_pf = $&drain_pf"
.endc
.end
