* stub_subladder.spice: stand-in sub-ladder of set element resistances
* ===========================================================================
* stub_subladder.spice  Stand-in sub-ladder, resistances from the test
* ===========================================================================
* Sixteen linear elements of stub_r ohm in series. Element stub_element
* (from N<stub_element> to the next node) is 1 + a times as large, where a
* is stub_a030, stub_a055 or stub_a080 by the level at N0. A current of
* stub_bottom is drawn from N0 to B, and one of stub_top is fed into N16
* from GN, so either end can carry less than the string. The parameters
* come from the test.

.subckt triode_subladder N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 GN GP NW B
B0 N0 N1 i = v(N0, N1) / ({stub_r} * (1 + (abs({stub_element} - 0) < 0.5)
+    * (v(N0) < 0.4 ? {stub_a030} : (v(N0) < 0.7 ? {stub_a055} : {stub_a080}))))
B1 N1 N2 i = v(N1, N2) / ({stub_r} * (1 + (abs({stub_element} - 1) < 0.5)
+    * (v(N0) < 0.4 ? {stub_a030} : (v(N0) < 0.7 ? {stub_a055} : {stub_a080}))))
B2 N2 N3 i = v(N2, N3) / ({stub_r} * (1 + (abs({stub_element} - 2) < 0.5)
+    * (v(N0) < 0.4 ? {stub_a030} : (v(N0) < 0.7 ? {stub_a055} : {stub_a080}))))
B3 N3 N4 i = v(N3, N4) / ({stub_r} * (1 + (abs({stub_element} - 3) < 0.5)
+    * (v(N0) < 0.4 ? {stub_a030} : (v(N0) < 0.7 ? {stub_a055} : {stub_a080}))))
B4 N4 N5 i = v(N4, N5) / ({stub_r} * (1 + (abs({stub_element} - 4) < 0.5)
+    * (v(N0) < 0.4 ? {stub_a030} : (v(N0) < 0.7 ? {stub_a055} : {stub_a080}))))
B5 N5 N6 i = v(N5, N6) / ({stub_r} * (1 + (abs({stub_element} - 5) < 0.5)
+    * (v(N0) < 0.4 ? {stub_a030} : (v(N0) < 0.7 ? {stub_a055} : {stub_a080}))))
B6 N6 N7 i = v(N6, N7) / ({stub_r} * (1 + (abs({stub_element} - 6) < 0.5)
+    * (v(N0) < 0.4 ? {stub_a030} : (v(N0) < 0.7 ? {stub_a055} : {stub_a080}))))
B7 N7 N8 i = v(N7, N8) / ({stub_r} * (1 + (abs({stub_element} - 7) < 0.5)
+    * (v(N0) < 0.4 ? {stub_a030} : (v(N0) < 0.7 ? {stub_a055} : {stub_a080}))))
B8 N8 N9 i = v(N8, N9) / ({stub_r} * (1 + (abs({stub_element} - 8) < 0.5)
+    * (v(N0) < 0.4 ? {stub_a030} : (v(N0) < 0.7 ? {stub_a055} : {stub_a080}))))
B9 N9 N10 i = v(N9, N10) / ({stub_r} * (1 + (abs({stub_element} - 9) < 0.5)
+    * (v(N0) < 0.4 ? {stub_a030} : (v(N0) < 0.7 ? {stub_a055} : {stub_a080}))))
B10 N10 N11 i = v(N10, N11) / ({stub_r} * (1 + (abs({stub_element} - 10) < 0.5)
+    * (v(N0) < 0.4 ? {stub_a030} : (v(N0) < 0.7 ? {stub_a055} : {stub_a080}))))
B11 N11 N12 i = v(N11, N12) / ({stub_r} * (1 + (abs({stub_element} - 11) < 0.5)
+    * (v(N0) < 0.4 ? {stub_a030} : (v(N0) < 0.7 ? {stub_a055} : {stub_a080}))))
B12 N12 N13 i = v(N12, N13) / ({stub_r} * (1 + (abs({stub_element} - 12) < 0.5)
+    * (v(N0) < 0.4 ? {stub_a030} : (v(N0) < 0.7 ? {stub_a055} : {stub_a080}))))
B13 N13 N14 i = v(N13, N14) / ({stub_r} * (1 + (abs({stub_element} - 13) < 0.5)
+    * (v(N0) < 0.4 ? {stub_a030} : (v(N0) < 0.7 ? {stub_a055} : {stub_a080}))))
B14 N14 N15 i = v(N14, N15) / ({stub_r} * (1 + (abs({stub_element} - 14) < 0.5)
+    * (v(N0) < 0.4 ? {stub_a030} : (v(N0) < 0.7 ? {stub_a055} : {stub_a080}))))
B15 N15 N16 i = v(N15, N16) / ({stub_r} * (1 + (abs({stub_element} - 15) < 0.5)
+    * (v(N0) < 0.4 ? {stub_a030} : (v(N0) < 0.7 ? {stub_a055} : {stub_a080}))))
Ibottom N0 B {stub_bottom}
Itop GN N16 {stub_top}
.ends triode_subladder

* the strings of segments 0 and 7 are the same stand-in; that of segment 0
* has no PMOS, so no GP or NW
.subckt triode_subladder_0 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 GN B
Xsame N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 GN B B B triode_subladder
.ends triode_subladder_0

.subckt triode_subladder_7 N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 GN GP NW B
Xsame N0 N1 N2 N3 N4 N5 N6 N7 N8 N9 N10 N11 N12 N13 N14 N15 N16 GN GP NW B triode_subladder
.ends triode_subladder_7
