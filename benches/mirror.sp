* mirror.sp: ratio error of the current mirror primitive
* ===========================================================================
* mirror.sp         Ratio error of the current mirror
* ===========================================================================
* The output is held at the input voltage, so both drains see the same
* voltage. The figure error is the output current against the drawn ratio
* times the input current, in %.

.param iin = 0.52u

Vdd   vdd  0 {vdd}
Iin   in   0 {iin}
Ehold hold 0 in 0 1
Vout  hold out 0

Xdut in out vdd vdd current_mirror

.control
op
let ratio = 1
let iout = -i(vout)
let error = (iout / (ratio * @iin[dc]) - 1) * 100
echo "error = $&error"
.endc

.end
