* delay.sp: comparator delay after a large opposite input
* ===========================================================================
* delay.sp          Comparator delay, 250 uV past the trip point
* ===========================================================================
* At each level of INP the trip point is searched as in offset.sp, but in
* coarse steps of 200 uV over +/-32 mV, and the ramp INM then steps from a
* start on the far side of it to 250 uV past it, in a 1 ns edge at 20 ns.
* The rise takes the upward trip and the fall the downward one. The starts
* are 10 mV, 62.5 mV and 0.5 V from the trip point. A start beyond 0.3 V to
* 0.8 V of INM is clipped to the range, but to no less than 10 mV. The delay
* runs from 20 ns to the last crossing of half the supply by OUT, and each
* figure is the longest of its three starts, in ns. Every case runs to
* 520 ns in steps of at most 0.5 ns. A case whose OUT is more than 10 % of
* the supply from its rail at 19 ns, or does not end past half the supply
* after crossing it, leaves its row without a figure. The worst case is
* split at the last crossings of the preamplifier and decision stage outputs
* through their values in an operating point at the trip point. start_ is
* the start after clipping in mV, and trip_ and end_ the input difference at
* the trip point and at the end of the run in mV. Crossings are found from
* the vectors rather than by meas, so a case without one fails no measure.

.param iref  = 3.2u
.param pixel = 0.55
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
Xdut   inp inm out vbn vbp vbl vbc vbh vdd 0 comparator
Cload  out    0 20f

.control
compose levels values 0.30 0.55 0.80
compose starts values 10m 62.5m 0.5
let trips_up = vector(3) * 0
let trips_down = vector(3) * 0
let found_up = vector(3) * 0
let found_down = vector(3) * 0
let searched = vector(6) * 0
let valid = vector(6) * 0
let delays = vector(6) * 0
let chosen = vector(6) * 0
let recoveries = vector(6) * 0
let decisions = vector(6) * 0
let buffers = vector(6) * 0
let split = vector(6) * 0
let row_trips = vector(6) * 0
let row_ends = vector(6) * 0
let marks = vector(3) * 0
let marked = vector(3) * 0
* scratch vectors made before the first analysis stay in the const plot
let level = 0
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
let trip_down = 0
let below = 0
let above = 0
let index = 0
let row = 0
let sign = 0
let room = 0
let past = 0
let begin = 0
let distance = 0
let choice = 0
let complete = 0
let worst = 0
let worst_start = 0
let worst_recovery = 0
let worst_decision = 0
let worst_buffer = 0
let worst_split = 0
let preamp_trip = 0
let decide_trip = 0
let threshold = 0
let part = 0
let after = 0
let early = 0
let before = 0
let final_out = 0
let crossed = 0
let below_time = 0
let below_value = 0
let slope = 0
let delay = 0
let millivolts = 0
let value = 0

* half the supply
op
let supply = v(vdd)
let half = supply / 2

* ---------------------------------------------------------------------------
* Trip points, searched as in offset.sp
* ---------------------------------------------------------------------------

while index < 3
  let level = levels[index]
  alterparam pixel = $&level
  alterparam trip = 0
  alterparam begin = 0
  alterparam past = 0
  reset

  * coarse sweep, difference rising
  let top = level + window
  let bottom = level - window
  dc vm $&top $&bottom -$&coarse
  let high = v(out) gt half
  let points = length(high)
  let count = floor(mean(high) * points + 0.5)
  let changes = floor(mean(abs(high[1,points - 1] - high[0,points - 2])) * (points - 1) + 0.5)
  let coarse_found = 0
  if changes = 1
    if high[points - 1] = 1
      let coarse_found = 1
    end
  end
  let first = points - count
  let trip = (first - 0.5) * coarse - window
  destroy all
  if coarse_found = 0
    echo "delay: level $&level has no single trip within +/-32 mV"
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
  destroy all
  if found = 0
    echo "delay: level $&level has no single upward trip within 1 mV"
  end
  let trips_up[index] = trip_up
  let found_up[index] = found * coarse_found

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
  destroy all
  if found = 0
    echo "delay: level $&level has no single downward trip within 1 mV"
  end
  let trips_down[index] = trip_down
  let found_down[index] = found * coarse_found
  let index = index + 1
end

* ---------------------------------------------------------------------------
* Steps from each start, rise rows first
* ---------------------------------------------------------------------------

while row < 6
  let index = row - 3 * floor(row / 3)
  let level = levels[index]
  let sign = 1 - 2 * floor(row / 3)
  if sign > 0
    set direction = rise
    let trip = trips_up[index]
    let found = found_up[index]
  else
    set direction = fall
    let trip = trips_down[index]
    let found = found_down[index]
  end
  let searched[row] = found
  let row_trips[row] = trip * 1e3
  if found = 0
    echo "delay: $direction at $&level V has no trip point"
  end

  if found = 1
    * operating point at the trip point
    alterparam pixel = $&level
    alterparam trip = $&trip
    alterparam begin = 0
    alterparam past = 0
    reset
    op
    let preamp_trip = v(xdut.preamp_p) - v(xdut.preamp_m)
    let decide_trip = v(xdut.decide_p) - v(xdut.decide_m)
    destroy all

    * room for the start between the trip point and the end of the range
    let room = sign * (0.55 + sign * 0.25 - level + trip)
    let past = -sign * 250u
    let worst = -1
    let complete = 1
    let choice = 0
    while choice < 3
      let distance = max(10m, min(starts[choice], room))
      let millivolts = distance * 1e3
      let begin = sign * distance
      alterparam begin = $&begin
      alterparam past = $&past
      reset
      tran 0.5n 520n 0 0.5n
      let points = length(time)
      let counter = vector(points - 1) + 1
      let late = time[1,points - 1] gt 20n

      * OUT settled at the opposite rail before the edge
      let early = floor(mean(time gt 19n) * points + 0.5)
      let before = v(out)[points - early - 1]
      if sign * (before - half) > -0.4 * supply
        echo "delay: $direction at $&level V from $&millivolts mV not settled, OUT at $&before V at 19 ns"
        let complete = 0
      end

      * last crossings after 20 ns of OUT, preamplifier and decision stage
      let part = 0
      while part < 3
        if part = 0
          let signal = v(out)
          let threshold = half
        end
        if part = 1
          let signal = v(xdut.preamp_p) - v(xdut.preamp_m)
          let threshold = preamp_trip
        end
        if part = 2
          let signal = v(xdut.decide_p) - v(xdut.decide_m)
          let threshold = decide_trip
        end
        let side = signal gt threshold
        let change = abs(side[1,points - 1] - side[0,points - 2]) * late
        let after = vecmax(change * counter)
        let marked[part] = 0
        if after > 0
          let below_time = time[after - 1]
          let below_value = signal[after - 1]
          let slope = (signal[after] - below_value) / (time[after] - below_time)
          let marks[part] = below_time + (threshold - below_value) / slope
          let marked[part] = 1
        end
        let part = part + 1
      end

      * OUT must end on the new side
      let final_out = v(out)[points - 1]
      let crossed = 0
      if marked[0] = 1
        if sign * (final_out - half) > 0
          let crossed = 1
        end
      end
      if crossed = 0
        echo "delay: $direction at $&level V from $&millivolts mV does not cross half the supply by 520 ns"
        let complete = 0
      end
      let row_ends[row] = (v(inp)[points - 1] - v(inm)[points - 1]) * 1e3

      * longest of the three starts
      let delay = marks[0] - 20n
      if crossed = 1
        if delay > worst
          let worst = delay
          let worst_start = millivolts
          let worst_recovery = marks[1] - 20n
          let worst_decision = marks[2] - marks[1]
          let worst_buffer = marks[0] - marks[2]
          let worst_split = marked[1] * marked[2]
        end
      end
      destroy all
      let choice = choice + 1
    end

    let valid[row] = complete
    let delays[row] = worst * 1e9
    let chosen[row] = worst_start
    let recoveries[row] = worst_recovery * 1e9
    let decisions[row] = worst_decision * 1e9
    let buffers[row] = worst_buffer * 1e9
    let split[row] = worst_split
  end
  let row = row + 1
end

* ---------------------------------------------------------------------------
* Figures
* ---------------------------------------------------------------------------

let row = 0
foreach name rise_030 rise_055 rise_080 fall_030 fall_055 fall_080
  if valid[row] = 1
    let value = delays[row]
    echo "tpd_$name = $&value"
    let value = chosen[row]
    echo "start_$name = $&value"
    if split[row] = 1
      let value = recoveries[row]
      echo "recovery_$name = $&value"
      let value = decisions[row]
      echo "decision_$name = $&value"
      let value = buffers[row]
      echo "buffer_$name = $&value"
    else
      echo "delay: $name has no split, a stage does not cross its trip value after 20 ns"
    end
  end
  if searched[row] = 1
    let value = row_trips[row]
    echo "trip_$name = $&value"
    let value = row_ends[row]
    echo "end_$name = $&value"
  end
  let row = row + 1
end
.endc

.end
