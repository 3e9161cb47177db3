* cin.sp: comparator ramp input capacitance over range and state
* ===========================================================================
* cin.sp            Comparator ramp input capacitance per LSB step
* ===========================================================================
* INM steps up by 1 LSB (488.28125 uV) in a 1 ns edge at 5 ns, from ramp
* levels of 0.30 V to 0.80 V in 0.1 V steps. The charge that Vm delivers
* from 5 ns to 25 ns, over the step, is the capacitance in fF. In each ramp
* level INP sits 62.5 mV, 10 mV and 2 mV below and above the ramp, and once
* 244.140625 uV above the trip point, so that the step crosses it at its
* middle. That trip point is the upward one of a single coarse and fine
* search as in offset.sp, but in coarse steps of 200 uV over +/-32 mV, at
* the nearest of 0.30, 0.55 and 0.80 V of INP. Each case starts from its
* operating point and runs to 25 ns in steps of at most 50 ps, and the
* charge is the trapezoidal sum over the steps from 5 ns. cin_max is the
* largest of all 42 cases, at the ramp level cin_max_ramp in V and with INP
* cin_max_state above the ramp in mV. cin_trip is the largest of the trip
* states, and cin_low and cin_high the largest of the other states with OUT
* below and above half the supply at 5 ns. Without every trip point, or
* with OUT never low or never high before the step, no figure is printed.

.param iref  = 3.2u
.param ramp  = 0.55
.param state = 0

Vdd    vdd    0 {vdd}
Vbias  vddb   0 {vdd}
Iref   vddb   iref {iref}
Vrb    vrb    0 0.30
Vrt    vrt    0 0.80
Vp     inp    0 {ramp + state}
Vm     inm    0 dc {ramp} pwl(0 {ramp} 5n {ramp} 6n {ramp + 488.28125u})

Xbias  iref vrb vrt vbn vbp vbl vbc vbh vddb 0 comparator_bias
Xdut   inp inm out vbn vbp vbl vbc vbh vdd 0 comparator
Cload  out    0 20f

.control
compose levels values 0.30 0.55 0.80
compose ramps values 0.30 0.40 0.50 0.60 0.70 0.80
compose nearest values 0 0 1 1 2 2
let states = vector(7) * 0
let trips_up = vector(3) * 0
* scratch vectors made before the first analysis stay in the const plot
let level = 0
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
let trip = 0
let below = 0
let above = 0
let failures = 0
let index = 0
let ramp_index = 0
let state_index = 0
let ramp_value = 0
let state_value = 0
let early = 0
let before = 0
let charge = 0
let capacitance = 0
let cin_max = -1
let cin_max_ramp = 0
let cin_max_state = 0
let cin_low = -1
let cin_high = -1
let cin_trip = -1
let lows = 0
let highs = 0
let complete = 1

* states below the ramp, the trip point and above
let states[0] = -62.5m
let states[1] = -10m
let states[2] = -2m
let states[4] = 2m
let states[5] = 10m
let states[6] = 62.5m

* half the supply
op
let half = v(vdd) / 2

* ---------------------------------------------------------------------------
* Upward trip points, searched as in offset.sp
* ---------------------------------------------------------------------------

while index < 3
  let level = levels[index]
  alterparam ramp = $&level
  alterparam state = 0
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
    echo "cin: level $&level has no single trip within +/-32 mV"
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
    let trips_up[index] = trip - fine_window + (first - 1 + (half - below) / (above - below)) * fine
  end
  destroy all
  if found = 0
    echo "cin: level $&level has no single upward trip within 1 mV"
    let failures = failures + 1
  end
  let index = index + 1
end

* ---------------------------------------------------------------------------
* One LSB step at each ramp level and state
* ---------------------------------------------------------------------------

if failures > 0
  echo "cin: no figures, $&failures sweeps without a single trip"
else
  while ramp_index < 6
    let ramp_value = ramps[ramp_index]
    let state_index = 0
    while state_index < 7
      let state_value = states[state_index]
      if state_index = 3
        let state_value = trips_up[nearest[ramp_index]] + 244.140625u
      end
      alterparam ramp = $&ramp_value
      alterparam state = $&state_value
      reset
      tran 50p 25n 0 50p

      * charge from the start of the edge, trapezoidal
      let points = length(time)
      let early = floor(mean(time gt 4.999n) * points + 0.5)
      let before = v(out)[points - early]
      let widths = time[1,points - 1] - time[0,points - 2]
      let currents = (i(vm)[1,points - 1] + i(vm)[0,points - 2]) / 2
      let inside = time[0,points - 2] gt 4.999n
      let charge = -mean(widths * currents * inside) * (points - 1)
      let capacitance = charge / 488.28125u * 1e15
      destroy all

      * largest of each group
      if capacitance > cin_max
        let cin_max = capacitance
        let cin_max_ramp = ramp_value
        let cin_max_state = state_value * 1e3
      end
      if state_index = 3
        let cin_trip = max(cin_trip, capacitance)
      else
        if before < half
          let cin_low = max(cin_low, capacitance)
          let lows = lows + 1
        else
          let cin_high = max(cin_high, capacitance)
          let highs = highs + 1
        end
      end
      let state_index = state_index + 1
    end
    let ramp_index = ramp_index + 1
  end

  * figures
  * An INM left open draws no charge, and its zero would meet the limit. A
  * state that OUT never took before the step is missing from cin_max.
  if cin_max < 0.1
    echo "cin: no figures, INM draws less than 0.1 fF in every case"
    let complete = 0
  end
  if lows = 0
    echo "cin: no figures, OUT was never low before the step"
    let complete = 0
  end
  if highs = 0
    echo "cin: no figures, OUT was never high before the step"
    let complete = 0
  end
  if complete = 1
    echo "cin_max = $&cin_max"
    echo "cin_max_ramp = $&cin_max_ramp"
    echo "cin_max_state = $&cin_max_state"
    echo "cin_trip = $&cin_trip"
    echo "cin_low = $&cin_low"
    echo "cin_high = $&cin_high"
  end
end
.endc

.end
