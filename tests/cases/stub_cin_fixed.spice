* stub_cin_fixed.spice: stand-in comparator with 30 fF on its ramp input
* ===========================================================================
* stub_cin_fixed.spice  Stand-in cells, fixed 30 fF at INM
* ===========================================================================
* Ideal stand-ins: a 30 fF capacitor from INM to ground, and an output that
* switches at stub_offset of input difference, which comes from the test.

.subckt comparator INP INM OUT VBN VBP VBL VBC VBH VDD VSS
Cinput INM VSS 30f
Bout   OUT VSS v = v(VDD) / (1 + exp(-(v(INP) - v(INM) - {stub_offset}) / 10u))
.ends comparator

.subckt comparator_bias IREF VRB VRT VBN VBP VBL VBC VBH VDD VSS
Rref IREF VSS 100k
.ends comparator_bias
