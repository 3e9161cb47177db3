* stub_tail_missing.spice: stand-in comparator without its bleed device
* ===========================================================================
* stub_tail_missing.spice  Stand-in cells of stub_tail.spice less XBLEED_P
* ===========================================================================
* The cells of stub_tail.spice, pair currents scaled by stub_side from the
* test, with the bleed device XBLEED_P left out, so the bench cannot read
* the bleed current.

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
Rout OUT VSS 1meg
.ends comparator

.subckt comparator_bias IREF VRB VRT VBN VBP VBL VBC VBH VDD VSS
Rref IREF VSS 100k
.ends comparator_bias
