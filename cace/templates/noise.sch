v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* noise.sch         CACE bench for comparator input noise
* ===========================================================================
* written by cace/templates.py from benches/noise.sp
}
G {}
K {}
V {}
S {}
E {}
C {devices/code.sym} 0 0 0 0 {name=noise only_toplevel=true
value="
* corner
.lib cornerMOSlv.lib mos_CACE\{process\}
.lib cornerRES.lib res_CACE\{res\}
.temp CACE\{temp\}
.param vdd = CACE\{vdd\}
.include CACE\{DUT_path\}

* benches/noise.sp
.param level = 0.30
.param iref  = 3.2u
.param gain  = 1

Vdd    vdd    0 \{vdd\}
Vbias  vddb   0 \{vdd\}
Iref   vddb   iref \{iref\}
Vrb    vrb    0 0.30
Vrt    vrt    0 0.80
Vp     inp    0 dc \{level\} ac 1
Vset   set    0 \{level\}

* servo, DC only
Bservo servo  0 v = v(set) + \{gain\} * (v(out) - \{vdd\} / 2)
Lservo servo  inm 1e9
Cservo inm    0 1

Xbias  iref vrb vrt vbn vbp vbl vbc vbh vddb 0 comparator_bias
Xdut   inp inm out vbn vbp vbl vbc vbh vdd 0 comparator
Cload  out    0 20f

.control
* figures for CACE, in SI units
set cace_vn_030 = 1e99
set cace_vn_055 = 1e99
set cace_vn_080 = 1e99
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
    echo \\"noise: no vn_$name, gain $&gain from INP to OUT at 1 Hz is below $&bound\\"
  else
    noise v(out) vp dec 20 1 10meg
    let vn = inoise_total * 1e6
    echo \\"vn_$name = $&vn\\"
    let cace_value = vn * 1e-06
    set cace_vn_$name = \\"$&cace_value\\"
    echo \\"gain_$name = $&gain\\"
    destroy all
  end
end

* figures for CACE
echo $cace_vn_030 $cace_vn_055 $cace_vn_080 > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
