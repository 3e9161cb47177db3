* noise.sp: input noise of the comparator held at its trip point
* ===========================================================================
* noise.sp          Comparator input noise, 1 Hz to 10 MHz
* ===========================================================================
* INM is held at the trip point by a servo that acts at DC only: the
* inductor opens it and the capacitor grounds INM above a few uHz, so
* .noise sees the open comparator. The figures are the input-referred
* noise integrated over the band, in uV rms. gain_ is the small-signal gain
* from INP to OUT at 1 Hz, and a level whose gain is below half the supply
* over 250 uV gets no figure.

.param level = 0.30
.param iref  = 3.2u
.param gain  = 1

Vdd    vdd    0 {vdd}
Vbias  vddb   0 {vdd}
Iref   vddb   iref {iref}
Vrb    vrb    0 0.30
Vrt    vrt    0 0.80
Vp     inp    0 dc {level} ac 1
Vset   set    0 {level}

* servo, DC only
Bservo servo  0 v = v(set) + {gain} * (v(out) - {vdd} / 2)
Lservo servo  inm 1e9
Cservo inm    0 1

Xbias  iref vrb vrt vbn vbp vbl vbc vbh vddb 0 comparator_bias
Xdut   inp inm out vbn vbp vbl vbc vbh vdd 0 comparator
Cload  out    0 20f

.control
* scratch vectors made before the first analysis stay in the const plot
let gain = 0
let bound = 0
let vn = 0

* least gain
* A cell with less gain cannot take OUT from the trip point to a rail with
* the 250 uV of the delay bench, and a stuck one would refer no noise to
* its input and print zero. At 1.08 V to 1.32 V the bound is 2160 to 2640,
* against 2.6e5 to 1.7e6 at the three corners and levels from signoff sim
* on the schematic.
op
let bound = v(vdd) / 2 / 250u
destroy all

foreach name 030 055 080
  if $name eq '030'
    alterparam level = 0.30
  end
  if $name eq '055'
    alterparam level = 0.55
  end
  if $name eq '080'
    alterparam level = 0.80
  end
  reset

  * gain at 1 Hz, in phase
  ac lin 1 1 1
  let gain = real(v(out))
  destroy all

  if gain < bound
    echo "noise: no vn_$name, gain $&gain from INP to OUT at 1 Hz is below $&bound"
  else
    noise v(out) vp dec 20 1 10meg
    let vn = inoise_total * 1e6
    echo "vn_$name = $&vn"
    echo "gain_$name = $&gain"
    destroy all
  end
end
.endc

.end
