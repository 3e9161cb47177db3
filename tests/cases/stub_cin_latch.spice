* stub_cin_latch.spice: stand-in comparator with hysteresis and a state input
* ===========================================================================
* stub_cin_latch.spice  Stand-in cells, latch with INM set by OUT
* ===========================================================================
* Ideal stand-ins: the output feeds back into its own input difference, so
* the cell latches with stub_hysteresis between its upward and downward
* trips, centred on zero. INM draws 20 fF with OUT low and 40 fF with OUT
* high. stub_hysteresis comes from the test.

.subckt comparator INP INM OUT VBN VBP VBL VBC VBH VDD VSS
Bout   OUT VSS v = v(VDD) / (1 + exp(-(v(INP) - v(INM)
+                  + {stub_hysteresis} * (v(OUT) / v(VDD) - 0.5)) / 2u))
Binput INM VSS i = (20f + 20f * v(OUT) / v(VDD)) * ddt(v(INM))
.ends comparator

.subckt comparator_bias IREF VRB VRT VBN VBP VBL VBC VBH VDD VSS
Rref IREF VSS 100k
.ends comparator_bias
