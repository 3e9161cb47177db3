* stub_cin_pulse.spice: stand-in comparator with 30 fF and one charge pulse
* ===========================================================================
* stub_cin_pulse.spice  Stand-in cells, 10 fF of charge drawn once
* ===========================================================================
* Ideal stand-ins: 30 fF from INM to ground, and a current pulse from
* stub_pulse that draws 10 fF times 1 LSB (4.8828 aC) in 0.2 ns. The
* output switches at +0.3 mV of input difference. stub_pulse comes from
* the test.

.subckt comparator INP INM OUT VBN VBP VBL VBC VBH VDD VSS
Cinput INM VSS 30f
Ipulse INM VSS pulse(0 24.4140625n {stub_pulse} 10p 10p 190p 1)
Bout   OUT VSS v = v(VDD) / (1 + exp(-(v(INP) - v(INM) - 0.3m) / 10u))
.ends comparator

.subckt comparator_bias IREF VRB VRT VBN VBP VBL VBC VBH VDD VSS
Rref IREF VSS 100k
.ends comparator_bias
