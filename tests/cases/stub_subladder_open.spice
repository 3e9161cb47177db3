* stub_subladder_open.spice: stand-in sub-ladder with an open element
* ===========================================================================
* stub_subladder_open.spice  Stand-in sub-ladder, element 5 open
* ===========================================================================
* Sixteen 1 kohm elements in series, of which the one from N5 to N6 is left
* out, so N0 to N5 sit at the lower end and N6 to N16 at the upper end.

.subckt triode_subladder N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 GN GP NW B
R0 N0 N1 1k
R1 N1 N2 1k
R2 N2 N3 1k
R3 N3 N4 1k
R4 N4 N5 1k
R6 N6 N7 1k
R7 N7 N8 1k
R8 N8 N9 1k
R9 N9 N10 1k
R10 N10 N11 1k
R11 N11 N12 1k
R12 N12 N13 1k
R13 N13 N14 1k
R14 N14 N15 1k
R15 N15 N16 1k
.ends triode_subladder

* the strings of segments 0 and 7 are the same stand-in; that of segment 0
* has no PMOS, so no GP or NW
.subckt triode_subladder_0 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 GN B
Xsame N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 GN B B B triode_subladder
.ends triode_subladder_0

.subckt triode_subladder_7 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 GN GP NW B
Xsame N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 GN GP NW B triode_subladder
.ends triode_subladder_7
