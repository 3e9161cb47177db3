* stub_ladder_missing.spice: stand-in ladder segment without its body port
* ===========================================================================
* stub_ladder_missing.spice  Ladder stand-in one port short
* ===========================================================================

.subckt ladder_segment N0 N1 N2 N3 N4 N5 N6 N7 N8
R0 N0 N1 16
R1 N1 N2 16
R2 N2 N3 16
R3 N3 N4 16
R4 N4 N5 16
R5 N5 N6 16
R6 N6 N7 16
R7 N7 N8 16
.ends ladder_segment
