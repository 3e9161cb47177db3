* flat_image_single.sp: one comparator of the flat image deck alone, ss_cold
* ===========================================================================
* flat_image_single.sp  One column of the flat image, ss_cold
* ===========================================================================
* The run of flat_image.sp with column 01 alone on the bias cell, so that
* its delay and bias line figures stand beside those of the 64 columns.
* The trip point is searched as delay.sp searches the upward trip at
* 0.30 V, and the ramp input then steps from the 0.5 V start of delay.sp
* (0.8 V when the trip point is at or below zero) to 250 uV past the trip
* point, in a 1 ns edge at 20 ns. The run goes to 1000 ns in steps of at
* most 0.5 ns. Each bias line is given by its value at 19 ns (bias_, V),
* its largest deviation from it after 19 ns (kick_, mV), and its value
* (settled_, V) and move (moved_, mV) at 40 ns, 20 ns after the step. The
* delay tpd runs from 20 ns to the last crossing of half the supply by OUT,
* in ns, and trip and start are in mV. A run whose OUT is not low at 19 ns,
* or does not end high after crossing, prints no figure.

.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.include ../../spice/comparator.spice
.include ../../spice/comparator_bias.spice
* KLU solver, as in flat_image.sp
.option klu
.temp -40
.param vdd   = 1.08
.param iref  = 3.2u
.param pixel = 0.30
.param trip  = 0
.param begin = 0
.param past  = 0

Vdd    vdd    0 {vdd}
Vbias  vddb   0 {vdd}
Iref   vddb   iref {iref}
Vrb    vrb    0 0.30
Vrt    vrt    0 0.80
Vp     inp    0 {pixel}
Vm     inm    0 dc {pixel - trip + begin}
+                 pwl(0 {pixel - trip + begin} 20n {pixel - trip + begin}
+                     21n {pixel - trip + past})

Xbias  iref vrb vrt vbn vbp vbl vbc vbh vddb 0 comparator_bias

* column
X01    inp inm out01 vbn vbp vbl vbc vbh vdd 0 comparator

* output load
C01    out01 0 20f

.control
let columns = 1
* scratch vectors made before the first analysis stay in the const plot
let supply = 0
let half = 0
let window = 32m
let coarse = 200u
let fine_window = 1m
let fine = 5u
let top = 0
let bottom = 0
let points = 0
let count = 0
let changes = 0
let first = 0
let found = 0
let coarse_found = 0
let trip = 0
let trip_up = 0
let below = 0
let above = 0
let room = 0
let distance = 0
let begin = 0
let past = -250u
let millivolts = 0
let early = 0
let index = 0
let weight = 0
let before = 0
let after = 0
let final_out = 0
let crossed = 0
let settled = 0
let rest = 0
let kick = 0
let later = 0
let moved = 0
let delay = 0
let slope = 0

* half the supply
op
let supply = v(vdd)
let half = supply / 2
destroy all

* ---------------------------------------------------------------------------
* Trip point of column 01, difference rising
* ---------------------------------------------------------------------------

* coarse sweep
let top = 0.30 + window
let bottom = 0.30 - window
dc vm $&top $&bottom -$&coarse
let high = v(out01) gt half
let points = length(high)
let count = floor(mean(high) * points + 0.5)
let changes = floor(mean(abs(high[1,points - 1] - high[0,points - 2])) * (points - 1) + 0.5)
if changes = 1
  if high[points - 1] = 1
    let coarse_found = 1
  end
end
let first = points - count
let trip = (first - 0.5) * coarse - window
destroy all
if coarse_found = 0
  echo "flat_image: no single trip within +/-32 mV"
  let trip = 0
end

* fine sweep
let top = 0.30 - trip + fine_window
let bottom = 0.30 - trip - fine_window
dc vm $&top $&bottom -$&fine
let high = v(out01) gt half
let points = length(high)
let count = floor(mean(high) * points + 0.5)
let changes = floor(mean(abs(high[1,points - 1] - high[0,points - 2])) * (points - 1) + 0.5)
let first = points - count
if changes = 1
  if high[points - 1] = 1
    let found = coarse_found
  end
end
if found = 1
  let below = v(out01)[first - 1]
  let above = v(out01)[first]
  let trip_up = trip - fine_window + (first - 1 + (half - below) / (above - below)) * fine
end
destroy all
if found = 0
  echo "flat_image: no single upward trip within 1 mV"
end

* ---------------------------------------------------------------------------
* Step of every ramp input
* ---------------------------------------------------------------------------

if found = 1
  let room = 0.5 + trip_up
  let distance = max(10m, min(0.5, room))
  let millivolts = distance * 1e3
  alterparam trip = $&trip_up
  alterparam begin = $&distance
  alterparam past = $&past
  reset
  tran 0.5n 1000n 0 0.5n
  let points = length(time)
  let counter = vector(points - 1) + 1
  let late = time[1,points - 1] gt 20n

  * OUT low before the edge
  let early = floor(mean(time gt 19n) * points + 0.5)
  let index = points - early - 1
  let before = v(out01)[index]
  if before - half < -0.4 * supply
    let settled = 1
  else
    echo "flat_image: OUT at $&before V at 19 ns, not low"
  end

  * last crossing after 20 ns, OUT ending high
  let side = v(out01) gt half
  let change = abs(side[1,points - 1] - side[0,points - 2]) * late
  let after = vecmax(change * counter)
  let final_out = v(out01)[points - 1]
  if after > 0
    if final_out > half
      let crossed = 1
      let slope = (v(out01)[after] - v(out01)[after - 1]) / (time[after] - time[after - 1])
      let delay = (time[after - 1] + (half - v(out01)[after - 1]) / slope - 20n) * 1e9
    end
  end
  if crossed = 0
    echo "flat_image: OUT does not cross half the supply by 1000 ns"
  end

  * figures
  if settled * crossed = 1
    let trip = trip_up * 1e3
    echo "vin = 0.30 columns = $&columns trip = $&trip start = $&millivolts tpd = $&delay"

    * the last point at or before 40 ns and the weight of the next
    let early = floor(mean(time gt 40n) * points + 0.5)
    let after = points - early - 1
    let weight = (40n - time[after]) / (time[after + 1] - time[after])
    foreach line vbn vbp vbl vbc vbh
      let signal = v($line)
      let rest = signal[index]
      let kick = vecmax(abs(signal - rest) * (time ge 19n)) * 1e3
      let later = signal[after] + weight * (signal[after + 1] - signal[after])
      let moved = (later - rest) * 1e3
      echo "vin = 0.30 columns = $&columns bias_$line = $&rest kick_$line = $&kick settled_$line = $&later moved_$line = $&moved"
    end
  end
end
.endc

.end
