* ladder.sp: unit error of the rppd ladder segment
* ===========================================================================
* ladder.sp         Unit error of the ladder segment
* ===========================================================================
* The sized ladder current is forced from N8 to N0, with N0 at the bottom
* of the ramp range. It is drawn from the supply, as the reference buffers
* will draw it, and no figure depends on the supply voltage. The figure
* unit_error is the largest drop across one unit away from the mean drop of
* the units, in %. A unit that drops less than a quarter or more than four
* times the mean is open or shorted, and then no figure is printed.

.param iladder = 895u
.param vbottom = 0.30

Vdd     vdd 0 {vdd}
Vbottom n0  0 {vbottom}
Iladder vdd n8 {iladder}

Xdut n0 n1 n2 n3 n4 n5 n6 n7 n8 0 ladder_segment

.control
* scratch vectors made before the first analysis stay in the const plot
let drops = vector(8)
let mean = 0
let worst = 0
let working = 1

op
let drops[0] = v(n1) - v(n0)
let drops[1] = v(n2) - v(n1)
let drops[2] = v(n3) - v(n2)
let drops[3] = v(n4) - v(n3)
let drops[4] = v(n5) - v(n4)
let drops[5] = v(n6) - v(n5)
let drops[6] = v(n7) - v(n6)
let drops[7] = v(n8) - v(n7)
let mean = (v(n8) - v(n0)) / 8

* open, shorted or reversed units
if mean le 0
  let working = 0
end
let index = 0
while index < 8
  if drops[index] < mean / 4
    let working = 0
  end
  if drops[index] > mean * 4
    let working = 0
  end
  let index = index + 1
end

* figure, only for a segment that works
if working = 1
  let worst = vecmax(abs(drops / mean - 1)) * 100
  echo "unit_error = $&worst"
else
  echo "ladder: a unit drops under a quarter or over four times the mean; no figure"
end
.endc

.end
