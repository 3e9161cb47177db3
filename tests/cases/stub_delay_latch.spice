* stub_delay_latch.spice: stand-in comparator with hysteresis and an RC
* ===========================================================================
* stub_delay_latch.spice  Stand-in cells, latch with set hysteresis
* ===========================================================================
* As stub_delay_rc.spice with an RC of 50 ns, but the decision feeds back
* into its own input difference, so the cell latches with its upward trip
* at +stub_hysteresis / 2 and its downward trip at -stub_hysteresis / 2.
* stub_hysteresis comes from the test.

.subckt comparator INP INM OUT VBN VBP VBL VBC VBH VDD VSS
Bpreamp_p preamp_p VSS v = 0.6 + 0.3 * tanh((v(INP) - v(INM)) / 1m)
Bpreamp_m preamp_m VSS v = 0.6 - 0.3 * tanh((v(INP) - v(INM)) / 1m)
Bdecide_p decide_p VSS v = v(VDD) / (1 + exp(-(v(INP) - v(INM)
+                    + {stub_hysteresis} * (v(decide_p) / v(VDD) - 0.5)) / 2u))
Bdecide_m decide_m VSS v = v(VDD) - v(decide_p)
Rlag      decide_p lag 50k
Clag      lag VSS  1p
Eout      OUT VSS  lag VSS 1
.ends comparator

.subckt comparator_bias IREF VRB VRT VBN VBP VBL VBC VBH VDD VSS
Rref IREF VSS 100k
.ends comparator_bias
