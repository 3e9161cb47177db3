* cascode.sp: VBC window and hold share of the comparator schematic
* ===========================================================================
* cascode.sp        VBC sweeps of the column and hold share at balance
* ===========================================================================
* The column's VBC is an ideal source, while VBN, VBP, VBL and VBH come from
* the bias cell, whose own VBC is left unloaded. At each level of INP the
* column is run balanced (INM at the level) and steered (INM at 0.30 V and
* at 0.80 V, where that differs from the level). Each state's sweep of the
* column's VBC, 0.5 V to the supply in 5 mV steps, is written with wrdata
* to sweep_<level>_<state>.dat with the bias cell's VBC (cell_vbc), vds,
* vdss and ids of the four pair fingers, and vds and vdss of both cascodes.
* The printed figures are the bias cell's VBC and VBH in V and, with both
* inputs at a level and the column's VBC set to the bias cell's, the ratio
* of |I(HOLD_P)| to the current of the diode load XLOAD_P.XMIN_1. Device
* values are read by name, so this bench runs on the schematic only. A
* current that is not read, or a diode without current, leaves every figure
* out.

.param iref  = 3.2u

Vdd    vdd    0 {vdd}
Vbias  vddb   0 {vdd}
Iref   vddb   iref {iref}
Vrb    vrb    0 0.30
Vrt    vrt    0 0.80
Vp     inp    0 0.55
Vm     inm    0 0.55
Vcol   vbcol  0 0.9

Xbias  iref vrb vrt vbn vbp vbl vbc vbh vddb 0 comparator_bias
Xdut   inp inm out vbn vbp vbl vbcol vbh vdd 0 comparator

.control
* scratch vectors made before the first analysis stay in the const plot,
* and a value that cannot be read keeps its -1
compose levels values 0.30 0.55 0.80
compose plus   values 0.30 0.30 0.55 0.55 0.55 0.80 0.80
compose minus  values 0.30 0.80 0.55 0.30 0.80 0.80 0.30
let shares = vector(3) * 0 - 1
let replica = -1
let bias_vbc = -1
let bias_vbh = -1
let top = -1
let hold = -1
let diode = -1
let index = 0

* hold share at balance, column VBC at the bias cell's
repeat 3
  alter vp dc = levels[index]
  alter vm dc = levels[index]
  op
  let replica = v(vbc)
  alter vcol dc = replica
  op
  let hold = abs(@n.xdut.xhold_p.nsg13_lv_pmos[ids])
  let diode = abs(@n.xdut.xload_p.xmin_1.nsg13_lv_pmos[ids])
  if diode > 0
    let shares[index] = hold / diode
  end
  let bias_vbc = v(vbc)
  let bias_vbh = v(vbh)
  let top = v(vdd)
  let index = index + 1
end

* sweep vectors
save v(vbc)
+ @n.xdut.xpair.xm1_1.nsg13_lv_nmos[vds] @n.xdut.xpair.xm1_1.nsg13_lv_nmos[vdss]
+ @n.xdut.xpair.xm1_1.nsg13_lv_nmos[ids]
+ @n.xdut.xpair.xm1_2.nsg13_lv_nmos[vds] @n.xdut.xpair.xm1_2.nsg13_lv_nmos[vdss]
+ @n.xdut.xpair.xm1_2.nsg13_lv_nmos[ids]
+ @n.xdut.xpair.xm2_1.nsg13_lv_nmos[vds] @n.xdut.xpair.xm2_1.nsg13_lv_nmos[vdss]
+ @n.xdut.xpair.xm2_1.nsg13_lv_nmos[ids]
+ @n.xdut.xpair.xm2_2.nsg13_lv_nmos[vds] @n.xdut.xpair.xm2_2.nsg13_lv_nmos[vdss]
+ @n.xdut.xpair.xm2_2.nsg13_lv_nmos[ids]
+ @n.xdut.xpreamp_cascode_p.nsg13_lv_nmos[vds] @n.xdut.xpreamp_cascode_p.nsg13_lv_nmos[vdss]
+ @n.xdut.xpreamp_cascode_m.nsg13_lv_nmos[vds] @n.xdut.xpreamp_cascode_m.nsg13_lv_nmos[vdss]
set wr_singlescale
set wr_vecnames

* VBC sweeps, INP at plus and INM at minus
let index = 0
foreach file sweep_030_balanced.dat sweep_030_steered_080.dat sweep_055_balanced.dat
+            sweep_055_steered_030.dat sweep_055_steered_080.dat sweep_080_balanced.dat
+            sweep_080_steered_030.dat
  alter vp dc = plus[index]
  alter vm dc = minus[index]
  dc vcol 0.5 $&top 0.005
  let pair_p1_vds = @n.xdut.xpair.xm1_1.nsg13_lv_nmos[vds]
  let pair_p1_vdss = @n.xdut.xpair.xm1_1.nsg13_lv_nmos[vdss]
  let pair_p1_ids = @n.xdut.xpair.xm1_1.nsg13_lv_nmos[ids]
  let pair_p2_vds = @n.xdut.xpair.xm1_2.nsg13_lv_nmos[vds]
  let pair_p2_vdss = @n.xdut.xpair.xm1_2.nsg13_lv_nmos[vdss]
  let pair_p2_ids = @n.xdut.xpair.xm1_2.nsg13_lv_nmos[ids]
  let pair_m1_vds = @n.xdut.xpair.xm2_1.nsg13_lv_nmos[vds]
  let pair_m1_vdss = @n.xdut.xpair.xm2_1.nsg13_lv_nmos[vdss]
  let pair_m1_ids = @n.xdut.xpair.xm2_1.nsg13_lv_nmos[ids]
  let pair_m2_vds = @n.xdut.xpair.xm2_2.nsg13_lv_nmos[vds]
  let pair_m2_vdss = @n.xdut.xpair.xm2_2.nsg13_lv_nmos[vdss]
  let pair_m2_ids = @n.xdut.xpair.xm2_2.nsg13_lv_nmos[ids]
  let cascode_p_vds = @n.xdut.xpreamp_cascode_p.nsg13_lv_nmos[vds]
  let cascode_p_vdss = @n.xdut.xpreamp_cascode_p.nsg13_lv_nmos[vdss]
  let cascode_m_vds = @n.xdut.xpreamp_cascode_m.nsg13_lv_nmos[vds]
  let cascode_m_vdss = @n.xdut.xpreamp_cascode_m.nsg13_lv_nmos[vdss]
  let cell_vbc = v(vbc)
  wrdata $file cell_vbc
+   pair_p1_vds pair_p1_vdss pair_p1_ids pair_p2_vds pair_p2_vdss pair_p2_ids
+   pair_m1_vds pair_m1_vdss pair_m1_ids pair_m2_vds pair_m2_vdss pair_m2_ids
+   cascode_p_vds cascode_p_vdss cascode_m_vds cascode_m_vdss
  let index = index + 1
end

* figures, only with every current read and both diodes conducting
let read = (shares[0] ge 0) * (shares[1] ge 0) * (shares[2] ge 0) * (bias_vbc gt 0)
if read = 1
  let share_030 = shares[0]
  let share_055 = shares[1]
  let share_080 = shares[2]
  echo "vbc = $&bias_vbc"
  echo "vbh = $&bias_vbh"
  echo "hold_share_030 = $&share_030"
  echo "hold_share_055 = $&share_055"
  echo "hold_share_080 = $&share_080"
else
  echo "cascode: a device current was not read or a diode carries none; no figures"
end
.endc

.end
