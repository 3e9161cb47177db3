* pair.sp: systematic offset of the differential pair primitive
* ===========================================================================
* pair.sp           Systematic offset of the differential pair
* ===========================================================================
* The figure vos is the gate difference V(G1) - V(G2), in mV, at which the
* two drain currents are equal. Drains sit one PMOS diode drop below VDD.
* The currents must cross exactly once within the +/-2 mV sweep, or no
* figure is printed.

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
let difference = v(g1) - v(g2)
let imbalance = i(vd1) - i(vd2)
let points = length(imbalance)
let positive = imbalance gt 0
let count = floor(mean(positive) * points + 0.5)
let changes = floor(mean(abs(positive[1,points - 1] - positive[0,points - 2])) * (points - 1) + 0.5)

* figure, only with a single crossing, interpolated between its two points
if changes = 1
  let first = points - count
  if positive[0] = 1
    let first = count
  end
  let before = imbalance[first - 1]
  let after = imbalance[first]
  let balance = difference[first - 1] - before * (difference[first] - difference[first - 1]) / (after - before)
  let vos = balance * 1000
  echo "vos = $&vos"
else
  if changes = 0
    echo "pair: drain currents do not cross within +/-2 mV; no figure"
  else
    echo "pair: drain currents cross $&changes times within +/-2 mV; no figure"
  end
end
.endc

.end
