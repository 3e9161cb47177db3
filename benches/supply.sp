* supply.sp: comparator supply current, settled and over a ramp
* ===========================================================================
* supply.sp         Comparator supply current
* ===========================================================================
* Each settled figure is the larger of two states with the output in the
* named state: 250 uV past the trip point at the level, and with the ramp
* at the far end of the range, where one side of the pair carries the
* whole tail. Where the level itself is the far end, the pixel takes the
* other end. The trip point is bisected between -4 mV and +4 mV of input
* difference in 24 steps (0.5 nV). The ramp figure is the mean over a
* 0.3 V to 0.8 V staircase of 64 steps at 10 MHz with the pixel at 0.55 V.
* The bias cell has its own supply; its current and its share of 64
* columns are printed for the datasheet.

.param iref  = 3.2u
.param pixel = 0.55
.param ramp  = 0.55
.param difference = 0

Vdd    vdd    0 {vdd}
Vbias  vddb   0 {vdd}
Iref   vddb   iref {iref}
Vrb    vrb    0 0.30
Vrt    vrt    0 0.80
Vp     inp    diff {pixel}
Vd     diff   0 {difference}
Vm     inm    stair {ramp - 0.30}
Bstair stair  0 v = 0.30 + 7.8125m * min(64, floor(time / 100n)
+                 + min(1, (time - 100n * floor(time / 100n)) / 2n))

Xbias  iref vrb vrt vbn vbp vbl vbc vbh vddb 0 comparator_bias
Xdut   inp inm out vbn vbp vbl vbc vbh vdd 0 comparator
Cload  out    0 20f

.control
compose levels values 0.30 0.55 0.80
let lows = vector(3)
let highs = vector(3)
let low_nears = vector(3)
let low_fars = vector(3)
let high_nears = vector(3)
let high_fars = vector(3)
let low_outs = vector(3)
let high_outs = vector(3)
let trips = vector(3)
* scratch vectors made before the first analysis stay in the const plot
let level = 0
let pin = 0
let below = 0
let above = 0
let low_far = 0
let high_far = 0
let low_part = 0
let high_part = 0
let supply = 0
let half = 0
let lower = 0
let upper = 0
let middle = 0
let lower_out = 0
let bracketed = 0
let brackets = 0
let complete = 1
let trip = 0
let step = 0
let settled = 0
let bias = 0
let index = 0

* supply and bias cell
op
let supply = v(vdd)
let half = supply / 2
let settled = 0.1 * supply
let bias = -i(vbias) * 1e6

while index < 3
  let level = levels[index]

  * trip point, bisected from a bracket that must hold
  alterparam pixel = $&level
  alterparam ramp = $&level
  alterparam difference = -4m
  reset
  op
  let lower_out = v(out)
  alterparam difference = 4m
  reset
  op
  if lower_out < half
    if v(out) > half
      let bracketed = 1
    end
  end
  let lower = -4m
  let upper = 4m
  let step = 0
  while step < 24
    let middle = (lower + upper) / 2
    alterparam difference = $&middle
    reset
    op
    if v(out) > half
      let upper = middle
    else
      let lower = middle
    end
    let step = step + 1
  end
  let trip = (lower + upper) / 2
  let trips[index] = trip * 1e3
  let brackets = brackets + bracketed
  let bracketed = 0

  * 250 uV each side of the trip point
  let below = trip - 250u
  alterparam difference = $&below
  reset
  op
  let low_nears[index] = -i(vdd) * 1e6
  let low_outs[index] = v(out)
  let above = trip + 250u
  alterparam difference = $&above
  reset
  op
  let high_nears[index] = -i(vdd) * 1e6
  let high_outs[index] = v(out)
  alterparam difference = 0

  * output low, ramp at the top end
  let pin = level
  if level > 0.79
    let pin = 0.30
  end
  alterparam pixel = $&pin
  alterparam ramp = 0.80
  reset
  op
  let low_far = -i(vdd) * 1e6
  let low_fars[index] = low_far
  let low_outs[index] = max(low_outs[index], v(out))

  * output high, ramp at the bottom end
  let pin = level
  if level < 0.31
    let pin = 0.80
  end
  alterparam pixel = $&pin
  alterparam ramp = 0.30
  reset
  op
  let high_far = -i(vdd) * 1e6
  let high_fars[index] = high_far
  let high_outs[index] = min(high_outs[index], v(out))

  let lows[index] = max(low_nears[index], low_far)
  let highs[index] = max(high_nears[index], high_far)
  let index = index + 1
end

* figures, each only with its output settled and every trip bracketed
if brackets < 3
  echo "supply: no trip point between -4 mV and +4 mV at every level"
  let complete = 0
end
let index = 0
foreach figure idd_030_low idd_055_low idd_080_low
  let value = lows[index]
  let out = low_outs[index]
  if complete = 0
    echo "supply: no $figure without every trip point"
  else
    if out < settled
      echo "$figure = $&value"
    else
      echo "supply: $figure not settled, output at $&out V"
    end
  end
  let index = index + 1
end
let index = 0
foreach figure idd_030_high idd_055_high idd_080_high
  let value = highs[index]
  let out = high_outs[index]
  if complete = 0
    echo "supply: no $figure without every trip point"
  else
    if out > supply - settled
      echo "$figure = $&value"
    else
      echo "supply: $figure not settled, output at $&out V"
    end
  end
  let index = index + 1
end

* parts and trip points, for the datasheet
let index = 0
foreach name 030 055 080
  let low_part = low_nears[index]
  let high_part = high_nears[index]
  echo "near_low_$name = $&low_part"
  echo "near_high_$name = $&high_part"
  let low_part = low_fars[index]
  let high_part = high_fars[index]
  echo "far_low_$name = $&low_part"
  echo "far_high_$name = $&high_part"
  let low_part = trips[index]
  echo "trip_$name = $&low_part"
  let index = index + 1
end

* bias cell
let share = bias / 64
echo "idd_bias = $&bias"
echo "idd_bias_column = $&share"

* staircase ramp
alterparam pixel = 0.55
alterparam ramp = 0.30
reset
tran 1n 6.5u 0 1n
meas tran ramp_mean avg i(vdd) from=0.05u to=6.45u
let idd_ramp = -ramp_mean * 1e6
echo "idd_ramp = $&idd_ramp"
.endc

.end
