* stub_band.spice: stand-in comparator high over bands of input difference
* ===========================================================================
* stub_band.spice   Stand-in cells, OUT high over set bands
* ===========================================================================
* Ideal stand-ins: OUT is high from stub_rise to stub_fall of input
* difference and again above stub_return, with edges a few uV wide. A rise
* far below the sweeps gives an inverted cell, and edges far outside them
* a stuck one. The stage nets and 30 fF at INM let the delay and input
* capacitance benches run on it. The parameters come from the test.

.subckt comparator INP INM OUT VBN VBP VBL VBC VBH VDD VSS
Bhigh     high VSS v = (0.5 + 0.5 * tanh((v(INP) - v(INM) - {stub_rise}) / 4u))
+                    * (0.5 - 0.5 * tanh((v(INP) - v(INM) - {stub_fall}) / 4u)
+                       + 0.5 + 0.5 * tanh((v(INP) - v(INM) - {stub_return}) / 4u))
Bpreamp_p preamp_p VSS v = 0.3 + 0.6 * v(high)
Bpreamp_m preamp_m VSS v = 0.9 - 0.6 * v(high)
Bdecide_p decide_p VSS v = v(VDD) * v(high)
Bdecide_m decide_m VSS v = v(VDD) - v(decide_p)
Bout      OUT VSS v = v(decide_p)
Cinput    INM VSS 30f
.ends comparator

.subckt comparator_bias IREF VRB VRT VBN VBP VBL VBC VBH VDD VSS
Rref IREF VSS 100k
.ends comparator_bias
