* bleed_030.sp: diode current of the comparator at 0.30 V, ss_cold
* ===========================================================================
* bleed_030.sp      Preamplifier currents at 0.30 V, ss_cold
* ===========================================================================
* The comparator and its bias cell as built (make views), both inputs at
* VRB. The diode must stay on: it carries (1 - b) / (1 + alpha) of the side
* current, with b = 0.8 and alpha = 0.75 about 0.11 of it.

.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.include ../../spice/comparator.spice
.include ../../spice/comparator_bias.spice
.temp -40
.param vdd = 1.08

Vdd    vdd    0 {vdd}
Vbias  vddb   0 {vdd}
Iref   vddb   iref 3.2u
Vrb    vrb    0 0.30
Vrt    vrt    0 0.80
Vp     inp    0 0.30
Vm     inm    0 0.30

Xbias  iref vrb vrt vbn vbp vbl vbc vbh vddb 0 comparator_bias
Xdut   inp inm out vbn vbp vbl vbc vbh vdd 0 comparator

.control
op
let side = (@n.xdut.xpair.xm1_1.nsg13_lv_nmos[ids] + @n.xdut.xpair.xm1_2.nsg13_lv_nmos[ids]) * 1e6
let bleed = abs(@n.xdut.xbleed_p.nsg13_lv_pmos[ids]) * 1e6
let diode = abs(@n.xdut.xload_p.xmin_1.nsg13_lv_pmos[ids]) * 1e6
let cross = abs(@n.xdut.xcrossload_p.nsg13_lv_pmos[ids]) * 1e6
let share = diode / side
echo "vin = 0.30 side_ua = $&side bleed_ua = $&bleed diode_ua = $&diode cross_ua = $&cross diode_share = $&share"
.endc

.end
