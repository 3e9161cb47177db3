* stub_supply_balance.spice: stand-in comparator for the supply bench test
* ===========================================================================
* stub_supply_balance.spice  Stand-in cells, balance draws more
* ===========================================================================
* Ideal stand-ins: the supply current is 5 uA less 4 uA per volt of input
* difference, so the far end (0.5 V apart) draws 3 uA and 250 uV past the
* trip point about 4.999 uA. The bias cell draws 3.1 uA besides IREF.

.subckt comparator INP INM OUT VBN VBP VBL VBC VBH VDD VSS
Bout OUT VSS v = v(VDD) / (1 + exp(-(v(INP) - v(INM)) / 10u))
Bsupply VDD VSS i = 5u - 4u * abs(v(INP) - v(INM))
.ends comparator

.subckt comparator_bias IREF VRB VRT VBN VBP VBL VBC VBH VDD VSS
Rref IREF VSS 100k
Bsupply VDD VSS i = 3.1u
.ends comparator_bias
