* mirror.sp: ratio error of the current mirror primitive
* ===========================================================================
* mirror.sp         Ratio error of the current mirror
* ===========================================================================
* The output is held at the input voltage, so both drains see the same
* voltage. The figure error is the output current against the drawn ratio
* times the input current, in %. The ratio is that of the cell signed off.
* A second point at 10 % more input current must move the output by at
* least half the drawn ratio times the step, or no figure is printed,
* because an open or stuck output follows nothing.

.param iin   = 0.52u
.param ratio = 1
.csparam ratio = {ratio}

Vdd   vdd  0 {vdd}
Iin   in   0 {iin}
Ehold hold 0 in 0 1
Vout  hold out 0

Xdut in out vdd vdd current_mirror

.control
* scratch vectors made before the first analysis stay in the const plot
let reference = 0
let iout = 0
let error = 0
let step = 0
let follow = 0

* figure at the input current
op
let reference = @iin[dc]
let iout = -i(vout)
let error = (iout / (ratio * reference) - 1) * 100

* output against a 10 % step of the input
let step = reference * 1.1
alter iin dc = $&step
op
let follow = (-i(vout) - iout) / (ratio * (step - reference))

if follow ge 0.5
  echo "error = $&error"
else
  echo "mirror: output moves $&follow of the drawn ratio times the input step; no figure"
end
.endc

.end
