* stub_force.spice: stand-in comparator held at one rail in transients
* ===========================================================================
* stub_force.spice  Stand-in cells, OUT at a rail in every transient
* ===========================================================================
* As stub_delay_rc.spice with its trip point at +0.4 mV and no RC, but a
* source that is 0 at DC and 1 in a transient holds OUT at stub_rail times
* the supply in every transient. The DC sweeps find the trip point, and
* the steps never see OUT leave its rail. 30 fF sit at INM. stub_rail comes
* from the test.

.subckt comparator INP INM OUT VBN VBP VBL VBC VBH VDD VSS
Bpreamp_p preamp_p VSS v = 0.6 + 0.3 * tanh((v(INP) - v(INM) - 0.4m) / 1m)
Bpreamp_m preamp_m VSS v = 0.6 - 0.3 * tanh((v(INP) - v(INM) - 0.4m) / 1m)
Bdecide_p decide_p VSS v = v(VDD) / (1 + exp(-(v(INP) - v(INM) - 0.4m) / 2u))
Bdecide_m decide_m VSS v = v(VDD) - v(decide_p)
Vforce    force VSS    dc 0 pwl(0 1 1 1)
Bout      OUT VSS      v = v(decide_p) + v(force) * ({stub_rail} * v(VDD) - v(decide_p))
Cinput    INM VSS      30f
.ends comparator

.subckt comparator_bias IREF VRB VRT VBN VBP VBL VBC VBH VDD VSS
Rref IREF VSS 100k
.ends comparator_bias
