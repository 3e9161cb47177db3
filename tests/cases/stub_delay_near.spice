* stub_delay_near.spice: stand-in comparator, slowest after the near start
* ===========================================================================
* stub_delay_near.spice  Stand-in cells, delay shrinks with the start
* ===========================================================================
* As stub_delay_rc.spice, but the RC resistance is 100 kohm times 10 mV
* over the distance from the trip point at the start. An RC of 1e9 s holds
* that distance through the run. The distance has a floor of 1 mV so that
* the operating point at the trip point has a path to the lag node.
* stub_offset comes from the test.

.subckt comparator INP INM OUT VBN VBP VBL VBC VBH VDD VSS
Bpreamp_p preamp_p VSS v = 0.6 + 0.3 * tanh((v(INP) - v(INM) - {stub_offset}) / 1m)
Bpreamp_m preamp_m VSS v = 0.6 - 0.3 * tanh((v(INP) - v(INM) - {stub_offset}) / 1m)
Bdecide_p decide_p VSS v = v(VDD) / (1 + exp(-(v(INP) - v(INM) - {stub_offset}) / 2u))
Bdecide_m decide_m VSS v = v(VDD) - v(decide_p)
Bdistance distance VSS v = abs(v(INP) - v(INM) - {stub_offset})
Rmemory   distance memory 1g
Cmemory   memory VSS 1
Bcharge   VSS lag  i = (v(decide_p) - v(lag)) / (100k * 10m / max(v(memory), 1m))
Clag      lag VSS  1p
Eout      OUT VSS  lag VSS 1
.ends comparator

.subckt comparator_bias IREF VRB VRT VBN VBP VBL VBC VBH VDD VSS
Rref IREF VSS 100k
.ends comparator_bias
