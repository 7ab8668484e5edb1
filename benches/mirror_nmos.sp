mirror_nmos and mirror_nmos_separate output current at every leg code

* reference current of the core's driver mirror, output at the driver supply
.param iref=0.5625m vout=2.5

* cascode bias from two diode units in a stack at the unit current, as the core's bias will be
istack 0 bias {iref / 2}
xbias1 stack stack 0 0 sg13_hv_nmos w=10u l=0.45u ng=2
xbias2 bias bias stack 0 sg13_hv_nmos w=10u l=0.45u ng=2
vss vss 0 0

* the fixed part's cascode is always on; each leg's gate follows the bias when its code bit is set
ecas cas 0 bias 0 1
ecas0 cas0 0 bias 0 0
ecas1 cas1 0 bias 0 0
ecas2 cas2 0 bias 0 0
ecas3 cas3 0 bias 0 0
ecas4 cas4 0 bias 0 0
ecas5 cas5 0 bias 0 0
ecas6 cas6 0 bias 0 0

* interdigitated
xa refa outa srca cas cas0 cas1 cas2 cas3 cas4 cas5 cas6 vss mirror_nmos
irefa 0 feeda {iref}
vrefa feeda refa 0
vsrca srca 0 0
vouta outa 0 {vout}

* separate blocks
xb refb outb srcb cas cas0 cas1 cas2 cas3 cas4 cas5 cas6 vss mirror_nmos_separate
irefb 0 feedb {iref}
vrefb feedb refb 0
vsrcb srcb 0 0
voutb outb 0 {vout}

.control
set filetype=ascii
op
let ia = -1e6 * i(vouta)
let ib = -1e6 * i(voutb)
echo "a_code0_ua = $&ia"
echo "b_code0_ua = $&ib"
alter ecas0 gain=1
op
let ia = -1e6 * i(vouta)
let ib = -1e6 * i(voutb)
echo "a_code1_ua = $&ia"
echo "b_code1_ua = $&ib"
alter ecas1 gain=1
op
let ia = -1e6 * i(vouta)
let ib = -1e6 * i(voutb)
echo "a_code2_ua = $&ia"
echo "b_code2_ua = $&ib"
alter ecas2 gain=1
op
let ia = -1e6 * i(vouta)
let ib = -1e6 * i(voutb)
echo "a_code3_ua = $&ia"
echo "b_code3_ua = $&ib"
alter ecas3 gain=1
op
let ia = -1e6 * i(vouta)
let ib = -1e6 * i(voutb)
echo "a_code4_ua = $&ia"
echo "b_code4_ua = $&ib"
alter ecas4 gain=1
op
let ia = -1e6 * i(vouta)
let ib = -1e6 * i(voutb)
echo "a_code5_ua = $&ia"
echo "b_code5_ua = $&ib"
alter ecas5 gain=1
op
let ia = -1e6 * i(vouta)
let ib = -1e6 * i(voutb)
echo "a_code6_ua = $&ia"
echo "b_code6_ua = $&ib"
alter ecas6 gain=1
op
let ia = -1e6 * i(vouta)
let ib = -1e6 * i(voutb)
let ra = 1e6 * i(vrefa)
let rb = 1e6 * i(vrefb)
echo "a_code7_ua = $&ia"
echo "b_code7_ua = $&ib"
echo "a_ref_ua = $&ra"
echo "b_ref_ua = $&rb"
.endc
.end
