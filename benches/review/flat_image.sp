* flat_image.sp: 64 comparators on one bias cell stepping together, ss_cold
* ===========================================================================
* flat_image.sp     Bias line kick under a flat image, ss_cold
* ===========================================================================
* The comparator bias cell as built (make views) feeds 64 columns, every
* pixel input at 0.30 V and every ramp input stepping at once, as a flat
* image makes them. The trip point is searched on column 01 alone, as
* delay.sp searches the upward trip at 0.30 V, while the other 63 ramp
* inputs rest at 0.8 V. Every ramp input then steps from the 0.5 V start of
* delay.sp (0.8 V when the trip point is at or below zero) to 250 uV past
* the trip point, in a 1 ns edge at 20 ns. The run goes to 1000 ns in steps
* of at most 0.5 ns. Each bias line is given by its value at 19 ns (bias_,
* V), its largest deviation from it after 19 ns (kick_, mV), and its value
* (settled_, V) and move (moved_, mV) at 40 ns, 20 ns after the step. The
* delay tpd runs from 20 ns to the last crossing of half the supply by
* column 01's OUT, in ns, and trip and start are in mV. A run whose OUT is
* not low at 19 ns, or does not end high after crossing, prints no figure.
* flat_image_single.sp is the same run with column 01 alone.

.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.include ../../spice/comparator.spice
.include ../../spice/comparator_bias.spice
* KLU solver: the default sparse solver took over 10 s a DC point with 64
* columns. The single-column deck gives the same figures with either.
.option klu
.temp -40
.param vdd   = 1.08
.param iref  = 3.2u
.param pixel = 0.30
.param trip  = 0
.param begin = 0
.param past  = 0
.param group = 0.8

Vdd    vdd    0 {vdd}
Vbias  vddb   0 {vdd}
Iref   vddb   iref {iref}
Vrb    vrb    0 0.30
Vrt    vrt    0 0.80
Vp     inp    0 {pixel}
Vm     inm    0 dc {pixel - trip + begin}
+                 pwl(0 {pixel - trip + begin} 20n {pixel - trip + begin}
+                     21n {pixel - trip + past})
* The group's DC value holds columns 02 to 64 at 0.8 V through the search.
* It is set to the start before the step, because ngspice takes the DC
* value, not the waveform at time zero, for the transient's operating point.
Vgroup group  0 dc {group}
+                 pwl(0 {pixel - trip + begin} 20n {pixel - trip + begin}
+                     21n {pixel - trip + past})

Xbias  iref vrb vrt vbn vbp vbl vbc vbh vddb 0 comparator_bias

* columns
X01    inp inm   out01 vbn vbp vbl vbc vbh vdd 0 comparator
X02    inp group out02 vbn vbp vbl vbc vbh vdd 0 comparator
X03    inp group out03 vbn vbp vbl vbc vbh vdd 0 comparator
X04    inp group out04 vbn vbp vbl vbc vbh vdd 0 comparator
X05    inp group out05 vbn vbp vbl vbc vbh vdd 0 comparator
X06    inp group out06 vbn vbp vbl vbc vbh vdd 0 comparator
X07    inp group out07 vbn vbp vbl vbc vbh vdd 0 comparator
X08    inp group out08 vbn vbp vbl vbc vbh vdd 0 comparator
X09    inp group out09 vbn vbp vbl vbc vbh vdd 0 comparator
X10    inp group out10 vbn vbp vbl vbc vbh vdd 0 comparator
X11    inp group out11 vbn vbp vbl vbc vbh vdd 0 comparator
X12    inp group out12 vbn vbp vbl vbc vbh vdd 0 comparator
X13    inp group out13 vbn vbp vbl vbc vbh vdd 0 comparator
X14    inp group out14 vbn vbp vbl vbc vbh vdd 0 comparator
X15    inp group out15 vbn vbp vbl vbc vbh vdd 0 comparator
X16    inp group out16 vbn vbp vbl vbc vbh vdd 0 comparator
X17    inp group out17 vbn vbp vbl vbc vbh vdd 0 comparator
X18    inp group out18 vbn vbp vbl vbc vbh vdd 0 comparator
X19    inp group out19 vbn vbp vbl vbc vbh vdd 0 comparator
X20    inp group out20 vbn vbp vbl vbc vbh vdd 0 comparator
X21    inp group out21 vbn vbp vbl vbc vbh vdd 0 comparator
X22    inp group out22 vbn vbp vbl vbc vbh vdd 0 comparator
X23    inp group out23 vbn vbp vbl vbc vbh vdd 0 comparator
X24    inp group out24 vbn vbp vbl vbc vbh vdd 0 comparator
X25    inp group out25 vbn vbp vbl vbc vbh vdd 0 comparator
X26    inp group out26 vbn vbp vbl vbc vbh vdd 0 comparator
X27    inp group out27 vbn vbp vbl vbc vbh vdd 0 comparator
X28    inp group out28 vbn vbp vbl vbc vbh vdd 0 comparator
X29    inp group out29 vbn vbp vbl vbc vbh vdd 0 comparator
X30    inp group out30 vbn vbp vbl vbc vbh vdd 0 comparator
X31    inp group out31 vbn vbp vbl vbc vbh vdd 0 comparator
X32    inp group out32 vbn vbp vbl vbc vbh vdd 0 comparator
X33    inp group out33 vbn vbp vbl vbc vbh vdd 0 comparator
X34    inp group out34 vbn vbp vbl vbc vbh vdd 0 comparator
X35    inp group out35 vbn vbp vbl vbc vbh vdd 0 comparator
X36    inp group out36 vbn vbp vbl vbc vbh vdd 0 comparator
X37    inp group out37 vbn vbp vbl vbc vbh vdd 0 comparator
X38    inp group out38 vbn vbp vbl vbc vbh vdd 0 comparator
X39    inp group out39 vbn vbp vbl vbc vbh vdd 0 comparator
X40    inp group out40 vbn vbp vbl vbc vbh vdd 0 comparator
X41    inp group out41 vbn vbp vbl vbc vbh vdd 0 comparator
X42    inp group out42 vbn vbp vbl vbc vbh vdd 0 comparator
X43    inp group out43 vbn vbp vbl vbc vbh vdd 0 comparator
X44    inp group out44 vbn vbp vbl vbc vbh vdd 0 comparator
X45    inp group out45 vbn vbp vbl vbc vbh vdd 0 comparator
X46    inp group out46 vbn vbp vbl vbc vbh vdd 0 comparator
X47    inp group out47 vbn vbp vbl vbc vbh vdd 0 comparator
X48    inp group out48 vbn vbp vbl vbc vbh vdd 0 comparator
X49    inp group out49 vbn vbp vbl vbc vbh vdd 0 comparator
X50    inp group out50 vbn vbp vbl vbc vbh vdd 0 comparator
X51    inp group out51 vbn vbp vbl vbc vbh vdd 0 comparator
X52    inp group out52 vbn vbp vbl vbc vbh vdd 0 comparator
X53    inp group out53 vbn vbp vbl vbc vbh vdd 0 comparator
X54    inp group out54 vbn vbp vbl vbc vbh vdd 0 comparator
X55    inp group out55 vbn vbp vbl vbc vbh vdd 0 comparator
X56    inp group out56 vbn vbp vbl vbc vbh vdd 0 comparator
X57    inp group out57 vbn vbp vbl vbc vbh vdd 0 comparator
X58    inp group out58 vbn vbp vbl vbc vbh vdd 0 comparator
X59    inp group out59 vbn vbp vbl vbc vbh vdd 0 comparator
X60    inp group out60 vbn vbp vbl vbc vbh vdd 0 comparator
X61    inp group out61 vbn vbp vbl vbc vbh vdd 0 comparator
X62    inp group out62 vbn vbp vbl vbc vbh vdd 0 comparator
X63    inp group out63 vbn vbp vbl vbc vbh vdd 0 comparator
X64    inp group out64 vbn vbp vbl vbc vbh vdd 0 comparator

* output loads
C01    out01  0 20f
C02    out02  0 20f
C03    out03  0 20f
C04    out04  0 20f
C05    out05  0 20f
C06    out06  0 20f
C07    out07  0 20f
C08    out08  0 20f
C09    out09  0 20f
C10    out10  0 20f
C11    out11  0 20f
C12    out12  0 20f
C13    out13  0 20f
C14    out14  0 20f
C15    out15  0 20f
C16    out16  0 20f
C17    out17  0 20f
C18    out18  0 20f
C19    out19  0 20f
C20    out20  0 20f
C21    out21  0 20f
C22    out22  0 20f
C23    out23  0 20f
C24    out24  0 20f
C25    out25  0 20f
C26    out26  0 20f
C27    out27  0 20f
C28    out28  0 20f
C29    out29  0 20f
C30    out30  0 20f
C31    out31  0 20f
C32    out32  0 20f
C33    out33  0 20f
C34    out34  0 20f
C35    out35  0 20f
C36    out36  0 20f
C37    out37  0 20f
C38    out38  0 20f
C39    out39  0 20f
C40    out40  0 20f
C41    out41  0 20f
C42    out42  0 20f
C43    out43  0 20f
C44    out44  0 20f
C45    out45  0 20f
C46    out46  0 20f
C47    out47  0 20f
C48    out48  0 20f
C49    out49  0 20f
C50    out50  0 20f
C51    out51  0 20f
C52    out52  0 20f
C53    out53  0 20f
C54    out54  0 20f
C55    out55  0 20f
C56    out56  0 20f
C57    out57  0 20f
C58    out58  0 20f
C59    out59  0 20f
C60    out60  0 20f
C61    out61  0 20f
C62    out62  0 20f
C63    out63  0 20f
C64    out64  0 20f

.control
let columns = 64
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
let start_volts = 0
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
  let start_volts = 0.30 - trip_up + distance
  alterparam trip = $&trip_up
  alterparam begin = $&distance
  alterparam past = $&past
  alterparam group = $&start_volts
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
