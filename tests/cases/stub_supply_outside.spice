* stub_supply_outside.spice: stand-in comparator with its trip out of reach
* ===========================================================================
* stub_supply_outside.spice  Stand-in cells, trip point at +5 mV
* ===========================================================================
* Ideal stand-ins: the supply current is 1 uA plus 4 uA per volt of input
* difference, so the far end (0.5 V apart) draws about 3 uA.
* The bias cell draws 3.1 uA besides IREF.

.subckt comparator INP INM OUT VBN VBP VBL VBC VBH VDD VSS
Bout OUT VSS v = v(VDD) / (1 + exp(-(v(INP) - v(INM) - 5m) / 10u))
Bsupply VDD VSS i = 1u + 4u * abs(v(INP) - v(INM))
.ends comparator

.subckt comparator_bias IREF VRB VRT VBN VBP VBL VBC VBH VDD VSS
Rref IREF VSS 100k
Bsupply VDD VSS i = 3.1u
.ends comparator_bias
