* stub_pair.spice: stand-in differential pair with a set offset
* ===========================================================================
* stub_pair.spice   Stand-in pair, offset from the test
* ===========================================================================
* The two drain currents together follow the source node like a 10 uS
* conductance below the gates' mean less 0.2 V, and split as a real pair's
* would, by tanh of the gate difference over 0.1 V. Device 1 sees its gate
* lowered by stub_offset, so the currents balance at
* V(G1) - V(G2) = stub_offset. The parameter comes from the test.

.subckt diff_pair D1 D2 G1 G2 S B
Btotal total 0 v = 10u * ((v(G1) + v(G2)) / 2 - 0.2 - v(S))
Bsplit split 0 v = tanh((v(G1) - v(G2) - {stub_offset}) / 0.1)
B1 D1 S i = v(total) * (1 + v(split)) / 2
B2 D2 S i = v(total) * (1 - v(split)) / 2
.ends diff_pair
