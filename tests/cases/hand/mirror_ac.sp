nmos mirror 1:8 with a resistive load and with its output at ac ground, tt 27 C

.lib cornerMOShv.lib mos_tt
.temp 27

.param zp = 100
.param input_ac = 10u

* mirror into zp, its drain near the input's vgs so both devices see one vds
vload vload 0 1.3
iin 0 in dc 300u ac {input_ac}
xm1 in in 0 0 sg13_hv_nmos w=10u l=0.45u ng=2
xm2_1 out in 0 0 sg13_hv_nmos w=10u l=0.45u ng=2
xm2_2 out in 0 0 sg13_hv_nmos w=10u l=0.45u ng=2
xm2_3 out in 0 0 sg13_hv_nmos w=10u l=0.45u ng=2
xm2_4 out in 0 0 sg13_hv_nmos w=10u l=0.45u ng=2
xm2_5 out in 0 0 sg13_hv_nmos w=10u l=0.45u ng=2
xm2_6 out in 0 0 sg13_hv_nmos w=10u l=0.45u ng=2
xm2_7 out in 0 0 sg13_hv_nmos w=10u l=0.45u ng=2
xm2_8 out in 0 0 sg13_hv_nmos w=10u l=0.45u ng=2
rp vload out {zp}

* the same mirror, its output current sensed into a fixed drain voltage
vhold hold 0 1.06
igin 0 gin dc 300u ac {input_ac}
xg1 gin gin 0 0 sg13_hv_nmos w=10u l=0.45u ng=2
xg2_1 gout gin 0 0 sg13_hv_nmos w=10u l=0.45u ng=2
xg2_2 gout gin 0 0 sg13_hv_nmos w=10u l=0.45u ng=2
xg2_3 gout gin 0 0 sg13_hv_nmos w=10u l=0.45u ng=2
xg2_4 gout gin 0 0 sg13_hv_nmos w=10u l=0.45u ng=2
xg2_5 gout gin 0 0 sg13_hv_nmos w=10u l=0.45u ng=2
xg2_6 gout gin 0 0 sg13_hv_nmos w=10u l=0.45u ng=2
xg2_7 gout gin 0 0 sg13_hv_nmos w=10u l=0.45u ng=2
xg2_8 gout gin 0 0 sg13_hv_nmos w=10u l=0.45u ng=2
vsense hold gout 0

.control
set num_threads=1
op
let vds_input = v(in)
let vds_output = v(out)
echo "vds_input = $&vds_input"
echo "vds_output = $&vds_output"

* operating point of the grounded-output mirror
let gm_input = @n.xg1.nsg13_hv_nmos[gm]
let gds_input = @n.xg1.nsg13_hv_nmos[gds]
let cgs_input = @n.xg1.nsg13_hv_nmos[cgs] + @n.xg1.nsg13_hv_nmos[cgsol]
let cgb_input = @n.xg1.nsg13_hv_nmos[cgb]
let cjd_input = @n.xg1.nsg13_hv_nmos[cjd]
* the output units share every node, so each is unit 1
let gm_output = 8 * @n.xg2_1.nsg13_hv_nmos[gm]
let cgs_output = 8 * (@n.xg2_1.nsg13_hv_nmos[cgs] + @n.xg2_1.nsg13_hv_nmos[cgsol])
let cgd_output = 8 * (@n.xg2_1.nsg13_hv_nmos[cgd] + @n.xg2_1.nsg13_hv_nmos[cgdol])
let cgb_output = 8 * @n.xg2_1.nsg13_hv_nmos[cgb]
echo "gm_input = $&gm_input"
echo "gds_input = $&gds_input"
echo "cgs_input = $&cgs_input"
echo "cgb_input = $&cgb_input"
echo "cjd_input = $&cjd_input"
echo "gm_output = $&gm_output"
echo "cgs_output = $&cgs_output"
echo "cgd_output = $&cgd_output"
echo "cgb_output = $&cgb_output"

* output voltage at 100 MHz, output current and voltage at 2.4 GHz
ac lin 1 100e6 100e6
let vout_100m = mag(v(out))
echo "vout_100m = $&vout_100m"
ac lin 1 2.4e9 2.4e9
let iout_2g4 = mag(i(vsense))
let vout_2g4 = mag(v(out))
echo "iout_2g4 = $&iout_2g4"
echo "vout_2g4 = $&vout_2g4"
.endc
.end
