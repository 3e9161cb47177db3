* stub_tail.spice: stand-in comparator with set device currents
* ===========================================================================
* stub_tail.spice   Stand-in cells, kit devices fed by set currents
* ===========================================================================
* The devices that benches/tail.sp reads by name are diode-connected kit
* devices under the same instance names, each fed by a current that is
* linear in the level at INP, so each reads back exactly that current.
* The pair's two currents are scaled by stub_side, from the test.
*
*   XPAIR.XM1_1     stub_side x (0.5 uA + 1.0 uA/V x INP)
*   XPAIR.XM1_2     stub_side x (0.3 uA + 0.5 uA/V x INP)
*   XBLEED_P        0.9 uA + 0.2 uA/V x INP
*   XLOAD_P.XMIN_1  0.2 uA + 0.1 uA/V x INP

.lib cornerMOSlv.lib mos_tt

.subckt stub_pair G1 VDD VSS
B1 VDD d1 i = {stub_side} * (0.5u + 1.0u * v(G1))
XM1_1 d1 d1 VSS VSS sg13_lv_nmos w=5u l=1u ng=1
B2 VDD d2 i = {stub_side} * (0.3u + 0.5u * v(G1))
XM1_2 d2 d2 VSS VSS sg13_lv_nmos w=5u l=1u ng=1
.ends stub_pair

.subckt stub_load G1 VDD VSS
XMIN_1 d d VDD VDD sg13_lv_pmos w=1u l=1u ng=1
B1 d VSS i = 0.2u + 0.1u * v(G1)
.ends stub_load

.subckt comparator INP INM OUT VBN VBP VBL VBC VBH VDD VSS
XPAIR INP VDD VSS stub_pair
XLOAD_P INP VDD VSS stub_load
XBLEED_P bleed bleed VDD VDD sg13_lv_pmos w=2u l=6u ng=2
Bbleed bleed VSS i = 0.9u + 0.2u * v(INP)
Rout OUT VSS 1meg
.ends comparator

.subckt comparator_bias IREF VRB VRT VBN VBP VBL VBC VBH VDD VSS
Rref IREF VSS 100k
.ends comparator_bias
