* stub_pair_fold.spice: stand-in differential pair that balances twice
* ===========================================================================
* stub_pair_fold.spice  Stand-in pair, currents cross at two differences
* ===========================================================================
* The currents of stub_pair.spice split by the square of the gate
* difference, so they balance at +stub_offset and at -stub_offset. The
* parameter comes from the test.

.subckt diff_pair D1 D2 G1 G2 S B
Btotal total 0 v = 10u * ((v(G1) + v(G2)) / 2 - 0.2 - v(S))
Bsplit split 0 v = tanh(((v(G1) - v(G2)) ^ 2 - {stub_offset} ^ 2) / 1m)
B1 D1 S i = v(total) * (1 + v(split)) / 2
B2 D2 S i = v(total) * (1 - v(split)) / 2
.ends diff_pair
