* stub_noise.spice: stand-in comparator for the noise bench test
* ===========================================================================
* stub_noise.spice  Stand-in cells, one noisy resistor at the input
* ===========================================================================
* An ideal amplifier of stub_gain behind a 10 kohm resistor in series with
* INP. The input noise from 1 Hz to 10 MHz is sqrt(4 k T R (10 MHz - 1 Hz)),
* 40.7 uV at 27 C. stub_gain comes from the test.

.subckt comparator INP INM OUT VBN VBP VBL VBC VBH VDD VSS
Rinput INP inner 10k
Rleak inner VSS 1e15
Eamp amp VSS inner INM {stub_gain}
Bout OUT VSS v = v(VDD) / 2 + max(-v(VDD) / 2, min(v(VDD) / 2, v(amp)))
.ends comparator

.subckt comparator_bias IREF VRB VRT VBN VBP VBL VBC VBH VDD VSS
Rref IREF VSS 100k
.ends comparator_bias
