* stub_delay_slow.spice: stand-in comparator too slow at the top level
* ===========================================================================
* stub_delay_slow.spice  Stand-in cells, no crossing above 0.7 V
* ===========================================================================
* As stub_delay_rc.spice with its trip point at +0.4 mV and an RC of 50 ns,
* but with INP above 0.7 V the RC is 50 us, so OUT stays near its rail
* through the run and only the rows at 0.80 V fail.

.subckt comparator INP INM OUT VBN VBP VBL VBC VBH VDD VSS
Bpreamp_p preamp_p VSS v = 0.6 + 0.3 * tanh((v(INP) - v(INM) - 0.4m) / 1m)
Bpreamp_m preamp_m VSS v = 0.6 - 0.3 * tanh((v(INP) - v(INM) - 0.4m) / 1m)
Bdecide_p decide_p VSS v = v(VDD) / (1 + exp(-(v(INP) - v(INM) - 0.4m) / 2u))
Bdecide_m decide_m VSS v = v(VDD) - v(decide_p)
Bcharge   VSS lag  i = (v(decide_p) - v(lag)) / (v(INP) > 0.7 ? 50meg : 50k)
Clag      lag VSS  1p
Eout      OUT VSS  lag VSS 1
.ends comparator

.subckt comparator_bias IREF VRB VRT VBN VBP VBL VBC VBH VDD VSS
Rref IREF VSS 100k
.ends comparator_bias
