v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* offset.sch        CACE bench for comparator offset and hysteresis
* ===========================================================================
* written by cace/templates.py from benches/offset.sp
}
G {}
K {}
V {}
S {}
E {}
C {devices/code.sym} 0 0 0 0 {name=offset only_toplevel=true
value="
* corner
.lib cornerMOSlv.lib mos_CACE\{process\}
.lib cornerRES.lib res_CACE\{res\}
.option seed=CACE\{seed\}
.temp CACE\{temp\}
.param vdd = CACE\{vdd\}
.include CACE\{DUT_path\}

* benches/offset.sp
.param iref  = 3.2u
.param pixel = 0.55

Vdd    vdd    0 \{vdd\}
Vbias  vddb   0 \{vdd\}
Iref   vddb   iref \{iref\}
Vrb    vrb    0 0.30
Vrt    vrt    0 0.80
Vp     inp    0 \{pixel\}
Vm     inm    0 \{pixel\}

Xbias  iref vrb vrt vbn vbp vbl vbc vbh vddb 0 comparator_bias
Xdut   inp inm out vbn vbp vbl vbc vbh vdd 0 comparator
Cload  out    0 20f

.control
* figures for CACE, in SI units
set cace_vos_030 = 1e99
set cace_vos_055 = 1e99
set cace_vos_080 = 1e99
set cace_hys_030 = 1e99
set cace_hys_055 = 1e99
set cace_hys_080 = 1e99
set cace_vos_spread = 1e99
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
    echo \\"offset: level $&level has no single trip within +/-64 mV\\"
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
    echo \\"offset: level $&level has no single upward trip within 1 mV\\"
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
    echo \\"offset: level $&level has no single downward trip within 1 mV\\"
    let failures = failures + 1
  end

  let offsets[index] = (trip_up + trip_down) / 2 * 1e3
  let hystereses[index] = (interval_up - interval_down) * fine * 1e3
  let index = index + 1
end

* figures, only with every trip found
if failures > 0
  echo \\"offset: $&failures sweeps without a single trip; no figures\\"
else
  let index = 0
  foreach name 030 055 080
    let trip = offsets[index]
    let hysteresis = hystereses[index]
    echo \\"vos_$name = $&trip\\"
    let cace_value = trip * 0.001
    set cace_vos_$name = \\"$&cace_value\\"
    echo \\"hys_$name = $&hysteresis\\"
    let cace_value = hysteresis * 0.001
    set cace_hys_$name = \\"$&cace_value\\"
    let index = index + 1
  end
  let spread = offsets[2] - offsets[0]
  echo \\"vos_spread = $&spread\\"
  let cace_value = spread * 0.001
  set cace_vos_spread = \\"$&cace_value\\"
end

* figures for CACE
echo $cace_vos_030 $cace_vos_055 $cace_vos_080 $cace_hys_030 $cace_hys_055 $cace_hys_080 $cace_vos_spread > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
