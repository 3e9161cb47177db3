* stub_delay_glitch.spice: stand-in comparator whose output glitches once
* ===========================================================================
* stub_delay_glitch.spice  Stand-in cells, OUT inverted for 2 ns once
* ===========================================================================
* As stub_delay_rc.spice with its trip point at +0.4 mV and an RC of 50 ns,
* but OUT is inverted from stub_glitch for 2 ns, with 0.1 ns edges, so it
* crosses half the supply 0.05 ns into each edge. stub_glitch comes from
* the test.

.subckt comparator INP INM OUT VBN VBP VBL VBC VBH VDD VSS
Bpreamp_p preamp_p VSS v = 0.6 + 0.3 * tanh((v(INP) - v(INM) - 0.4m) / 1m)
Bpreamp_m preamp_m VSS v = 0.6 - 0.3 * tanh((v(INP) - v(INM) - 0.4m) / 1m)
Bdecide_p decide_p VSS v = v(VDD) / (1 + exp(-(v(INP) - v(INM) - 0.4m) / 2u))
Bdecide_m decide_m VSS v = v(VDD) - v(decide_p)
Rlag      decide_p lag 50k
Clag      lag VSS  1p
Vglitch   glitch VSS pulse(0 1 {stub_glitch} 0.1n 0.1n 1.9n 1)
Bout      OUT VSS  v = v(lag) + (v(VDD) - 2 * v(lag)) * v(glitch)
.ends comparator

.subckt comparator_bias IREF VRB VRT VBN VBP VBL VBC VBH VDD VSS
Rref IREF VSS 100k
.ends comparator_bias
