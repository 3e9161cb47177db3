* subladder.sp: tap error of the triode sub-ladder primitive
* ===========================================================================
* subladder.sp      Tap error of the triode sub-ladder
* ===========================================================================
* A string lies across one main ladder unit (7.8125 mV) at three levels:
* from 0.30 V, from 0.55 V and up to 0.80 V, with N0 on the lower node and
* the n-well at the top of the coarse segment that holds the unit. A step is
* a sixteenth of the voltage across the string. The figure tap_error is the
* largest distance of an inner tap from the straight line through the two
* ends, over every tap and level, in steps. A tap that does not lie strictly
* between its neighbours, or less than one unit over 10 Mohm through either
* end, leaves the figure out.

.param elements = 16
.param unit     = 7.8125m
.csparam elements = {elements}
.csparam least    = {unit / 10meg}

* Each level is held by the string of the segment that holds it: segment 0
* from 0.30 V, segment 4 from 0.55 V and segment 7 up to 0.80 V. The string
* of segment 0 has no PMOS, and so no GP or NW.

Vgn   gn    0     {vdd}

Vla   a0    0     0.30
Eua   ua    0     a0 0 1
Vua   a16   ua    {unit}
Xa a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 gn 0 triode_subladder_0

Vwb   wb    0     0.6125
Vlb   b0    0     0.55
Eub   ub    0     b0 0 1
Vub   b16   ub    {unit}
Xb b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 gn 0 wb 0 triode_subladder

Vwc   wc    0     0.80
Vlc   c0    0     0.7921875
Euc   uc    0     c0 0 1
Vuc   c16   uc    {unit}
Xc c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 c16 gn 0 wc 0 triode_subladder_7

.control
* scratch vectors made before the first analysis stay in the const plot
let worst = 0
let failed = 0
let which = 0
let shortfall = 0
let index = 0
let k = 0
let below = 0
let above = 0
let under = 0
let here = 0
let over = 0
let error = 0
let level_worst = 0
let level_tap = 0
let into = 0
let out = 0
set strings = ( a b c )
op

foreach low 0.30 0.55 0.7921875
  let index = index + 1
  set string = $strings[$&index]

  * taps against the end-point line
  let step = (v({$string}$&elements) - v({$string}0)) / elements
  let level_worst = 0
  let level_tap = 0
  let k = 1
  while k lt elements
    let below = k - 1
    let above = k + 1
    let under = v({$string}$&below)
    let here = v({$string}$&k)
    let over = v({$string}$&above)
    if failed = 0
      if (under ge here) or (here ge over)
        let failed = 1
        let which = k
        set where = "$low"
      end
    end
    let error = abs((here - v({$string}0)) / step - k)
    if error gt level_worst
      let level_worst = error
      let level_tap = k
    end
    let k = k + 1
  end
  if level_worst gt worst
    let worst = level_worst
  end

  * string current at both ends
  let into = -i(vu{$string})
  let out = i(vl{$string})
  if failed = 0
    if (into lt least) or (out lt least)
      let failed = 2
      let shortfall = into
      if out lt into
        let shortfall = out
      end
      set where = "$low"
    end
  end
  echo "subladder from $low V: $&level_worst step at N$&level_tap, $&into A in, $&out A out"
end

* figure, only with every tap between its neighbours and the string conducting
if failed = 0
  echo "tap_error = $&worst"
else
  if failed = 1
    echo "subladder: tap N$&which does not lie strictly between its neighbours from $where V; no figure"
  else
    echo "subladder: string current $&shortfall A below $&least A from $where V; no figure"
  end
end
.endc

.end
