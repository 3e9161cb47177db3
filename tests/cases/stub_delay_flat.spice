* stub_delay_flat.spice: stand-in comparator with flat stage outputs
* ===========================================================================
* stub_delay_flat.spice  Stand-in cells, no stage crosses its trip value
* ===========================================================================
* As stub_delay_rc.spice with its trip point at +0.4 mV and an RC of 50 ns,
* but the preamplifier and decision stage outputs hold still, so OUT
* switches with no stage crossing that the bench can split at.

.subckt comparator INP INM OUT VBN VBP VBL VBC VBH VDD VSS
Vpreamp_p preamp_p VSS 0.6
Vpreamp_m preamp_m VSS 0.6
Vdecide_p decide_p VSS 0.6
Vdecide_m decide_m VSS 0.6
Bdecide   decide VSS   v = v(VDD) / (1 + exp(-(v(INP) - v(INM) - 0.4m) / 2u))
Rlag      decide lag   50k
Clag      lag VSS      1p
Eout      OUT VSS      lag VSS 1
.ends comparator

.subckt comparator_bias IREF VRB VRT VBN VBP VBL VBC VBH VDD VSS
Rref IREF VSS 100k
.ends comparator_bias
