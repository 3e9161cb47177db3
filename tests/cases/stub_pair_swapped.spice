* stub_pair_swapped.spice: stand-in differential pair with crossed drains
* ===========================================================================
* stub_pair_swapped.spice  Stand-in pair, drains exchanged
* ===========================================================================
* The devices of stub_pair.spice with D1 and D2 exchanged, so the current
* difference rises with the gate difference instead of falling. The
* currents still balance at V(G1) - V(G2) = stub_offset.

.subckt diff_pair D1 D2 G1 G2 S B
Btotal total 0 v = 10u * ((v(G1) + v(G2)) / 2 - 0.2 - v(S))
Bsplit split 0 v = tanh((v(G1) - v(G2) - {stub_offset}) / 0.1)
B1 D2 S i = v(total) * (1 + v(split)) / 2
B2 D1 S i = v(total) * (1 - v(split)) / 2
.ends diff_pair
