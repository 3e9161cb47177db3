* stub_supply_trip.spice: stand-in comparator with set trip point and swing
* ===========================================================================
* stub_supply_trip.spice  Stand-in cells, set trip point and output swing
* ===========================================================================
* Ideal stand-ins: OUT swings from stub_bottom to stub_top times the supply
* and switches at stub_offset of input difference. The supply current is
* 1 uA plus 4 uA per volt of input difference. The bias cell draws 3.1 uA
* besides IREF. The parameters come from the test.

.subckt comparator INP INM OUT VBN VBP VBL VBC VBH VDD VSS
Bout OUT VSS v = v(VDD) * ({stub_bottom} + ({stub_top} - {stub_bottom})
+                / (1 + exp(-(v(INP) - v(INM) - {stub_offset}) / 10u)))
Bsupply VDD VSS i = 1u + 4u * abs(v(INP) - v(INM))
.ends comparator

.subckt comparator_bias IREF VRB VRT VBN VBP VBL VBC VBH VDD VSS
Rref IREF VSS 100k
Bsupply VDD VSS i = 3.1u
.ends comparator_bias
