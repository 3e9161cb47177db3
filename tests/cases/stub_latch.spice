* stub_latch.spice: stand-in comparator with offset, hysteresis and delay
* ===========================================================================
* stub_latch.spice  Stand-in cells with set offset and hysteresis
* ===========================================================================
* Ideal stand-ins for the bench tests. The trip point lies at
* stub_offset + stub_slope * (level - 0.55 V) of input difference, and the
* output feeds back into its own input difference, so the cell latches with
* about stub_hysteresis between its upward and downward trips. Its output
* follows through a 1 Mohm and 10 fF stage, which gives it a delay.
* The parameters come from the test.

.subckt comparator INP INM OUT VBN VBP VBL VBC VBH VDD VSS
Bdecide decide VSS v = v(VDD) / (1 + exp(-(v(INP) - v(INM) - {stub_offset}
+                  - {stub_slope} * (v(INP) - 0.55)
+                  + {stub_hysteresis} * (v(decide) / v(VDD) - 0.5)) / 2u))
Rdelay decide OUT 1meg
Cdelay OUT VSS 10f
.ends comparator

.subckt comparator_bias IREF VRB VRT VBN VBP VBL VBC VBH VDD VSS
Rref IREF VSS 100k
.ends comparator_bias
