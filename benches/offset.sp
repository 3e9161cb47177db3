* offset.sp: comparator trip point searched upward and downward
* ===========================================================================
* offset.sp         Comparator offset and hysteresis by DC sweeps
* ===========================================================================
* The ramp input INM is swept with the pixel input INP held at the level.
* A coarse sweep of 400 uV steps over +/-64 mV of input difference finds
* the trip point, and two sweeps of 5 uV steps over +/-1 mV around it find
* the upward trip (difference rising, OUT rising) and the downward trip.
* Each DC point starts from the one before, so a latching decision stage
* holds its state through the sweep. The offset is the mean of the two
* interpolated trips. The hysteresis is the distance between the 5 uV
* intervals in which the two sweeps cross, so it is exactly zero when both
* cross in the same interval and is resolved to 5 uV otherwise. Every sweep
* must cross half the supply exactly once, or no figure is printed.

.param iref  = 3.2u
.param pixel = 0.55

Vdd    vdd    0 {vdd}
Vbias  vddb   0 {vdd}
Iref   vddb   iref {iref}
Vrb    vrb    0 0.30
Vrt    vrt    0 0.80
Vp     inp    0 {pixel}
Vm     inm    0 {pixel}

Xbias  iref vrb vrt vbn vbp vbl vbc vbh vddb 0 comparator_bias
Xdut   inp inm out vbn vbp vbl vbc vbh vdd 0 comparator
Cload  out    0 20f

.control
compose levels values 0.30 0.55 0.80
let offsets = vector(3)
let hystereses = vector(3)
* scratch vectors made before the first analysis stay in the const plot
let level = 0
let half = 0
* coarse step
* The coarse trip is the middle of the step in which OUT rises, so it lies
* within 200 uV of the upward trip. The fine sweeps then hold the upward
* trip with 800 uV to spare, and the downward trip for any hysteresis below
* 800 uV, against the limit of 250 uV.
let window = 64m
let coarse = 400u
let fine_window = 1m
let fine = 5u
let top = 0
let bottom = 0
let points = 0
let count = 0
let changes = 0
let first = 0
let found = 0
let trip = 0
let trip_up = 0
let trip_down = 0
let interval_up = 0
let interval_down = 0
let below = 0
let above = 0
let failures = 0
let index = 0

* half the supply
op
let half = v(vdd) / 2

while index < 3
  let level = levels[index]
  alterparam pixel = $&level
  reset

  * coarse sweep, difference rising
  let top = level + window
  let bottom = level - window
  dc vm $&top $&bottom -$&coarse
  let high = v(out) gt half
  let points = length(high)
  let count = floor(mean(high) * points + 0.5)
  let changes = floor(mean(abs(high[1,points - 1] - high[0,points - 2])) * (points - 1) + 0.5)
  let found = 0
  if changes = 1
    if high[points - 1] = 1
      let found = 1
    end
  end
  let first = points - count
  let trip = (first - 0.5) * coarse - window
  destroy all
  if found = 0
    echo "offset: level $&level has no single trip within +/-64 mV"
    let failures = failures + 1
    let trip = 0
  end

  * fine sweep, difference rising
  let top = level - trip + fine_window
  let bottom = level - trip - fine_window
  dc vm $&top $&bottom -$&fine
  let high = v(out) gt half
  let points = length(high)
  let count = floor(mean(high) * points + 0.5)
  let changes = floor(mean(abs(high[1,points - 1] - high[0,points - 2])) * (points - 1) + 0.5)
  let first = points - count
  let found = 0
  if changes = 1
    if high[points - 1] = 1
      let found = 1
    end
  end
  if found = 1
    let below = v(out)[first - 1]
    let above = v(out)[first]
    let trip_up = trip - fine_window + (first - 1 + (half - below) / (above - below)) * fine
  end
  let interval_up = first
  destroy all
  if found = 0
    echo "offset: level $&level has no single upward trip within 1 mV"
    let failures = failures + 1
  end

  * fine sweep, difference falling
  dc vm $&bottom $&top $&fine
  let high = v(out) gt half
  let points = length(high)
  let count = floor(mean(high) * points + 0.5)
  let changes = floor(mean(abs(high[1,points - 1] - high[0,points - 2])) * (points - 1) + 0.5)
  let first = count
  let found = 0
  if changes = 1
    if high[0] = 1
      let found = 1
    end
  end
  if found = 1
    let above = v(out)[first - 1]
    let below = v(out)[first]
    let trip_down = trip + fine_window - (first - 1 + (above - half) / (above - below)) * fine
  end
  * the same interval counted from the top of the range
  let interval_down = points - first
  destroy all
  if found = 0
    echo "offset: level $&level has no single downward trip within 1 mV"
    let failures = failures + 1
  end

  let offsets[index] = (trip_up + trip_down) / 2 * 1e3
  let hystereses[index] = (interval_up - interval_down) * fine * 1e3
  let index = index + 1
end

* figures, only with every trip found
if failures > 0
  echo "offset: $&failures sweeps without a single trip; no figures"
else
  let index = 0
  foreach name 030 055 080
    let trip = offsets[index]
    let hysteresis = hystereses[index]
    echo "vos_$name = $&trip"
    echo "hys_$name = $&hysteresis"
    let index = index + 1
  end
  let spread = offsets[2] - offsets[0]
  echo "vos_spread = $&spread"
end
.endc

.end
