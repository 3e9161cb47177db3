* bleed_030.sp: bleed current against side current at 0.30 V, ss_cold
* ===========================================================================
* bleed_030.sp      Preamplifier diode current at 0.30 V, ss_cold
* ===========================================================================
* Schematic first cut of the plan's preamplifier (section 4.1): NMOS pair of
* 10 um / 1 um with a wide tail mirror at 2.6 uA, PMOS diode loads, and bleed
* sources from one shared VBP set to 0.6 x 1.3 uA. Both inputs sit at the
* same level, so each side carries half the tail.

.lib cornerMOSlv.lib mos_ss
.temp -40
.param vdd = 1.08
.param vin = 0.3

Vdd   vdd  0 {vdd}
Vin   inp  0 {vin}

* tail reference and tail
Iref  vdd  vbn 2.6u
XMr   vbn  vbn  0    0   sg13_lv_nmos w=20u l=1u ng=4
XMt   tail vbn  0    0   sg13_lv_nmos w=20u l=1u ng=4

* input pair
XM1   o1   inp  tail 0   sg13_lv_nmos w=10u l=1u ng=2
XM2   o2   inp  tail 0   sg13_lv_nmos w=10u l=1u ng=2

* diode loads
Vm1   vdd  a1   0
Vm2   vdd  a2   0
XP1   o1   o1   a1   vdd sg13_lv_pmos w=4u l=2u ng=2
XP2   o2   o2   a2   vdd sg13_lv_pmos w=4u l=2u ng=2

* bleed sources
Ibr   vbp  0    0.78u
XPr   vbp  vbp  vdd  vdd sg13_lv_pmos w=2u l=2u ng=1
XB1   o1   vbp  vdd  vdd sg13_lv_pmos w=2u l=2u ng=1
XB2   o2   vbp  vdd  vdd sg13_lv_pmos w=2u l=2u ng=1

.control
foreach level 0.3 0.55 0.8
  alterparam vin = $level
  reset
  op
  let tail_ua = @n.xmt.nsg13_lv_nmos[ids] * 1e6
  let diode_ua = i(vm1) * 1e6
  echo "vin = $level  tail_ua = $&tail_ua  diode_ua = $&diode_ua  vo1 = $&v(o1)"
end
.endc

.end
