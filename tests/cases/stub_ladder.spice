* stub_ladder.spice: stand-in ladder segment of ideal resistors
* ===========================================================================
* stub_ladder.spice Stand-in ladder segment for the ladder bench tests
* ===========================================================================
* Unit k is stub_unit x (1 + stub_error_k). The parameters come from the
* test.

.subckt ladder_segment N0 N1 N2 N3 N4 N5 N6 N7 N8 B
R0 N0 N1 {stub_unit * (1 + stub_error_0)}
R1 N1 N2 {stub_unit * (1 + stub_error_1)}
R2 N2 N3 {stub_unit * (1 + stub_error_2)}
R3 N3 N4 {stub_unit * (1 + stub_error_3)}
R4 N4 N5 {stub_unit * (1 + stub_error_4)}
R5 N5 N6 {stub_unit * (1 + stub_error_5)}
R6 N6 N7 {stub_unit * (1 + stub_error_6)}
R7 N7 N8 {stub_unit * (1 + stub_error_7)}
.ends ladder_segment
