* stub_pair_flat.spice: stand-in differential pair without gain
* ===========================================================================
* stub_pair_flat.spice  Stand-in pair, currents blind to the gates
* ===========================================================================
* The currents of stub_pair.spice without the split: both drains carry half
* the total at every gate difference, so the pair has no gain.

.subckt diff_pair D1 D2 G1 G2 S B
Btotal total 0 v = 10u * ((v(G1) + v(G2)) / 2 - 0.2 - v(S))
B1 D1 S i = v(total) / 2
B2 D2 S i = v(total) / 2
.ends diff_pair
