* stub_delay_rc.spice: stand-in comparator with an ideal decision and RC
* ===========================================================================
* stub_delay_rc.spice  Stand-in cells, ideal decision through an RC
* ===========================================================================
* The decision switches at stub_offset of input difference, within a few
* uV, and OUT follows it through stub_resistance and 1 pF, so it crosses
* half the supply stub_resistance * 1 pF * ln 2 after the decision. OUT
* swings between stub_floor and 1 - stub_floor of the supply. The
* parameters come from the test.

.subckt comparator INP INM OUT VBN VBP VBL VBC VBH VDD VSS
Bpreamp_p preamp_p VSS v = 0.6 + 0.3 * tanh((v(INP) - v(INM) - {stub_offset}) / 1m)
Bpreamp_m preamp_m VSS v = 0.6 - 0.3 * tanh((v(INP) - v(INM) - {stub_offset}) / 1m)
Bdecide_p decide_p VSS v = v(VDD) / (1 + exp(-(v(INP) - v(INM) - {stub_offset}) / 2u))
Bdecide_m decide_m VSS v = v(VDD) - v(decide_p)
Rlag      decide_p lag {stub_resistance}
Clag      lag VSS  1p
Bout      OUT VSS  v = {stub_floor} * v(VDD) + (1 - 2 * {stub_floor}) * v(lag)
.ends comparator

.subckt comparator_bias IREF VRB VRT VBN VBP VBL VBC VBH VDD VSS
Rref IREF VSS 100k
.ends comparator_bias
