* steered_current.sp: preamplifier and mirror current, balanced and steered
* ===========================================================================
* steered_current.sp  Column current balanced and fully steered, ff_hot
* ===========================================================================
* The circuit of bleed_030.sp with PMOS mirrors (k = 1) into NMOS diodes
* that stand in for the decision stage. The tail and bleed references are
* outside the column, so their currents are taken off the total.

.lib cornerMOSlv.lib mos_ff
.temp 85
.param vdd  = 1.32
.param vinm = 0.8

Vdd   vdd  0 {vdd}
Vp    inp  0 0.8
Vm    inm  0 {vinm}

* tail reference and tail
Iref  vdd  vbn 2.6u
XMr   vbn  vbn  0    0   sg13_lv_nmos w=20u l=1u ng=4
XMt   tail vbn  0    0   sg13_lv_nmos w=20u l=1u ng=4

* input pair and loads
XM1   o1   inp  tail 0   sg13_lv_nmos w=10u l=1u ng=2
XM2   o2   inm  tail 0   sg13_lv_nmos w=10u l=1u ng=2
XP1   o1   o1   vdd  vdd sg13_lv_pmos w=4u l=2u ng=2
XP2   o2   o2   vdd  vdd sg13_lv_pmos w=4u l=2u ng=2

* bleed sources
Ibr   vbp  0    0.78u
XPr   vbp  vbp  vdd  vdd sg13_lv_pmos w=2u l=2u ng=1
XB1   o1   vbp  vdd  vdd sg13_lv_pmos w=2u l=2u ng=1
XB2   o2   vbp  vdd  vdd sg13_lv_pmos w=2u l=2u ng=1

* mirrors into stand-in decision loads
XK1   n1   o1   vdd  vdd sg13_lv_pmos w=4u l=2u ng=2
XK2   n2   o2   vdd  vdd sg13_lv_pmos w=4u l=2u ng=2
XN1   n1   n1   0    0   sg13_lv_nmos w=1u l=1u ng=1
XN2   n2   n2   0    0   sg13_lv_nmos w=1u l=1u ng=1

.control
foreach level 0.8 0.3
  alterparam vinm = $level
  reset
  op
  let column_ua = (-i(vdd) - 2.6u - 0.78u) * 1e6
  echo "vinp = 0.8  vinm = $level  column_ua = $&column_ua"
end
.endc

.end
