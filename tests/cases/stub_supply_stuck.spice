* stub_supply_stuck.spice: stand-in comparator whose output never settles
* ===========================================================================
* stub_supply_stuck.spice  Stand-in cells, output stuck at mid-supply
* ===========================================================================
* Ideal stand-ins: the supply current is 1 uA plus 4 uA per volt of input
* difference, so the far end (0.5 V apart) draws 3 uA and 250 uV past the
* trip point about 1.001 uA. The bias cell draws 3.1 uA besides IREF.

.subckt comparator INP INM OUT VBN VBP VBL VBC VBH VDD VSS
Bout OUT VSS v = v(VDD) / 2
Bsupply VDD VSS i = 1u + 4u * abs(v(INP) - v(INM))
.ends comparator

.subckt comparator_bias IREF VRB VRT VBN VBP VBL VBC VBH VDD VSS
Rref IREF VSS 100k
Bsupply VDD VSS i = 3.1u
.ends comparator_bias
