cmcd_pa driver current ratio at 100 MHz and 2.4 GHz, outputs held at the driver supply, tt 27 C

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

* differential current into the inputs, output currents sensed into the driver supply
iinp 0 inp dc 0 ac 1
iinn 0 inn dc 0 ac -1
vop vdd_drv drvp 0
von vdd_drv drvn 0
xdut inp inn drvp drvn outp outn loadp loadn gatep gaten en0 en1 en2 en3 en4 en5 en6 pd vdd_drv 0 cmcd_pa
lchokep outp vdd_pa 1.8n
lchoken outn vdd_pa 1.8n
rload loadp loadn 50

.control
set num_threads=1
op
let gm1 = @n.xdut.xm1.nsg13_hv_nmos[gm]
let gm2 = @n.xdut.xm2f.nsg13_hv_nmos[gm] + @n.xdut.xm2l0.nsg13_hv_nmos[gm] + @n.xdut.xm2l1.nsg13_hv_nmos[gm] + @n.xdut.xm2l2.nsg13_hv_nmos[gm] + @n.xdut.xm2l3.nsg13_hv_nmos[gm] + @n.xdut.xm2l4.nsg13_hv_nmos[gm] + @n.xdut.xm2l5.nsg13_hv_nmos[gm] + @n.xdut.xm2l6.nsg13_hv_nmos[gm]
* input node: M1 whole (its gate-drain capacitance is shorted) and eight M2 parts
let c1 = @n.xdut.xm1.nsg13_hv_nmos[cgs] + @n.xdut.xm1.nsg13_hv_nmos[cgsol] + @n.xdut.xm1.nsg13_hv_nmos[cgb] + @n.xdut.xm1.nsg13_hv_nmos[cjd]
let c2 = 8 * (@n.xdut.xm2f.nsg13_hv_nmos[cgs] + @n.xdut.xm2f.nsg13_hv_nmos[cgsol] + @n.xdut.xm2f.nsg13_hv_nmos[cgb] + @n.xdut.xm2f.nsg13_hv_nmos[cgd] + @n.xdut.xm2f.nsg13_hv_nmos[cgdol])
let cgd2 = 8 * (@n.xdut.xm2f.nsg13_hv_nmos[cgd] + @n.xdut.xm2f.nsg13_hv_nmos[cgdol])
let gmc = 8 * @n.xdut.xm2c.nsg13_hv_nmos[gm]
let cdsc = 8 * (@n.xdut.xm2c.nsg13_hv_nmos[cds])
let cgdc = 8 * (@n.xdut.xm2c.nsg13_hv_nmos[cgd] + @n.xdut.xm2c.nsg13_hv_nmos[cgdol])
let gdsc = 8 * @n.xdut.xm2c.nsg13_hv_nmos[gds]
let gds2 = 8 * @n.xdut.xm2f.nsg13_hv_nmos[gds]
let cnode = c1 + c2
let idc2 = 8 * @n.xdut.xm2f.nsg13_hv_nmos[ids]
let idc1 = @n.xdut.xm1.nsg13_hv_nmos[ids]
echo "gm1 = $&gm1"
echo "gm2 = $&gm2"
echo "cnode = $&cnode"
echo "cgd2 = $&cgd2"
echo "gmc = $&gmc"
echo "cdsc = $&cdsc"
echo "cgdc = $&cgdc"
echo "gdsc = $&gdsc"
echo "gds2 = $&gds2"
echo "idc1 = $&idc1"
echo "idc2 = $&idc2"
ac lin 1 100meg 100meg
let ratio_low = abs(i(vop))
echo "ratio_100mhz = $&ratio_low"
ac lin 1 2.4g 2.4g
let ratio_high = abs(i(vop))
echo "ratio_2g4 = $&ratio_high"
.endc
.end
