* pair.sp: systematic offset of the differential pair primitive
* ===========================================================================
* pair.sp           Systematic offset of the differential pair
* ===========================================================================
* The figure vos is the gate difference V(G1) - V(G2), in mV, at which the
* two drain currents are equal. Drains sit one PMOS diode drop below VDD.

.param vcm   = 0.55
.param itail = 2.6u
.param vload = 0.37

Vdd   vdd 0 {vdd}
Vcm   g2  0 {vcm}
Vdiff g1  g2 0
Vd1   d1x 0 {vdd - vload}
Vd2   d2x 0 {vdd - vload}
Rs1   d1x d1 1m
Rs2   d2x d2 1m
Itail s   0 {itail}

Xdut d1 d2 g1 g2 s 0 diff_pair

.control
dc Vdiff -2m 2m 0.05m
let imbalance = i(vd1) - i(vd2)
meas dc balance when imbalance=0
let vos = balance * 1000
echo "vos = $&vos"
.endc

.end
