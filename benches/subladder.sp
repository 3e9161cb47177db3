* subladder.sp: tap error of the triode sub-ladder primitive
* ===========================================================================
* subladder.sp      Tap error of the triode sub-ladder
* ===========================================================================
* The string lies across one main ladder unit (7.8125 mV) at three levels:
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

Vgn   gn    0     {vdd}
Vnw   nw    0     0.3625
Vlow  n0    0     0.30
Eup   upper 0     n0 0 1
Vunit n16   upper {unit}

Xdut n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 gn 0 nw 0 triode_subladder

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
let error = 0
let level_worst = 0
let level_tap = 0
let into = 0
let out = 0
set wells = ( 0.3625 0.6125 0.80 )

foreach low 0.30 0.55 0.7921875
  let index = index + 1
  alter vlow dc = $low
  alter vnw dc = $wells[$&index]
  op

  * taps against the end-point line
  let step = (v(n$&elements) - v(n0)) / elements
  let level_worst = 0
  let level_tap = 0
  let k = 1
  while k lt elements
    let below = k - 1
    let above = k + 1
    if failed = 0
      if (v(n$&below) ge v(n$&k)) or (v(n$&k) ge v(n$&above))
        let failed = 1
        let which = k
        set where = "$low"
      end
    end
    let error = abs((v(n$&k) - v(n0)) / step - k)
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
  let into = -i(vunit)
  let out = i(vlow)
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
