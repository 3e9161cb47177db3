* steered_current.sp: comparator current balanced and fully steered
* ===========================================================================
* steered_current.sp  Comparator supply current at 0.80 V, ff_hot
* ===========================================================================
* The comparator and its bias cell as built (make views), pixel at 0.80 V
* and the ramp 5 mV above it (balanced) or at 0.30 V (fully steered). The
* current is the comparator's alone, because the bias cell has its own
* supply.

.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.include ../../spice/comparator.spice
.include ../../spice/comparator_bias.spice
.temp 85
.param vdd = 1.32
.param ramp = 0.805

Vdd    vdd    0 {vdd}
Vbias  vddb   0 {vdd}
Iref   vddb   iref 3.2u
Vrb    vrb    0 0.30
Vrt    vrt    0 0.80
Vp     inp    0 0.80
Vm     inm    0 {ramp}

Xbias  iref vrb vrt vbn vbp vbl vbc vbh vddb 0 comparator_bias
Xdut   inp inm out vbn vbp vbl vbc vbh vdd 0 comparator

.control
foreach level 0.805 0.30
  alterparam ramp = $level
  reset
  op
  let column = -i(vdd) * 1e6
  let mirror = (abs(@n.xdut.xload_p.xmout_1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xload_m.xmout_1.nsg13_lv_pmos[ids])) * 1e6
  echo "vinp = 0.80 vinm = $level column_ua = $&column mirrors_ua = $&mirror"
end
.endc

.end
