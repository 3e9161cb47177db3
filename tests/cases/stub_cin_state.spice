* stub_cin_state.spice: stand-in comparator whose input depends on its state
* ===========================================================================
* stub_cin_state.spice  Stand-in cells, INM capacitance set by OUT
* ===========================================================================
* Ideal stand-ins: INM draws stub_low with OUT low and stub_high with OUT
* high, plus stub_slope per volt of INM above 0.55 V. The output switches at
* +0.3 mV of input difference, within a few uV, so a step across the trip
* point sees half of each. The parameters come from the test.

.subckt comparator INP INM OUT VBN VBP VBL VBC VBH VDD VSS
Bout   OUT VSS v = v(VDD) / (1 + exp(-(v(INP) - v(INM) - 0.3m) / 2u))
Binput INM VSS i = ({stub_low} + ({stub_high} - {stub_low}) * v(OUT) / v(VDD)
+                  + {stub_slope} * (v(INM) - 0.55)) * ddt(v(INM))
.ends comparator

.subckt comparator_bias IREF VRB VRT VBN VBP VBL VBC VBH VDD VSS
Rref IREF VSS 100k
.ends comparator_bias
