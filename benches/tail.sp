* tail.sp: preamplifier currents of the comparator schematic
* ===========================================================================
* tail.sp           Side, bleed and diode currents at balance
* ===========================================================================
* Both inputs at one level. The figures are the side current at 0.30 V and
* 0.80 V, their ratio, and the bleed and diode currents at 0.30 V, in uA.
* Device currents are read by name, so this bench runs on the schematic
* only. A current that is not read, or a side without current, leaves every
* figure out.

.param iref  = 3.2u
.param level = 0.30

Vdd    vdd    0 {vdd}
Vbias  vddb   0 {vdd}
Iref   vddb   iref {iref}
Vrb    vrb    0 0.30
Vrt    vrt    0 0.80
Vp     inp    0 {level}
Vm     inm    0 {level}

Xbias  iref vrb vrt vbn vbp vbl vbc vbh vddb 0 comparator_bias
Xdut   inp inm out vbn vbp vbl vbc vbh vdd 0 comparator

.control
* scratch vectors made before the first analysis stay in the const plot, and
* a current that cannot be read keeps its -1
let side_030 = -1
let side_080 = -1
let diode_030 = -1
let bleed_030 = -1

* level 0.30 V
op
let side_030 = (@n.xdut.xpair.xm1_1.nsg13_lv_nmos[ids] + @n.xdut.xpair.xm1_2.nsg13_lv_nmos[ids]) * 1e6
let diode_030 = abs(@n.xdut.xload_p.xmin_1.nsg13_lv_pmos[ids]) * 1e6
let bleed_030 = abs(@n.xdut.xbleed_p.nsg13_lv_pmos[ids]) * 1e6

* level 0.80 V
alterparam level = 0.80
reset
op
let side_080 = (@n.xdut.xpair.xm1_1.nsg13_lv_nmos[ids] + @n.xdut.xpair.xm1_2.nsg13_lv_nmos[ids]) * 1e6

* figures, only with every current read and both sides conducting
let read = (side_030 gt 0) * (side_080 gt 0) * (diode_030 ge 0) * (bleed_030 ge 0)
if read = 1
  let ratio = side_030 / side_080
  echo "side_030 = $&side_030"
  echo "side_080 = $&side_080"
  echo "tail_ratio = $&ratio"
  echo "bleed_030 = $&bleed_030"
  echo "diode_030 = $&diode_030"
else
  echo "tail: a device current was not read or a side carries none; no figures"
end
.endc

.end
