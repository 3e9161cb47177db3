* stub_mirror.spice: stand-in current mirror with a set ratio and error
* ===========================================================================
* stub_mirror.spice  Stand-in mirror, ratio, error and gain from the test
* ===========================================================================
* The input is a linear diode, 1 uS past 0.3 V below S. The output carries
* stub_ratio (1 + stub_error) times a current of which the fraction
* stub_follow is the input current and the rest a fixed 0.52 uA, the
* bench's input current. At 0.52 uA in, the output is therefore off by
* stub_error, and a step of the input moves it by stub_follow (1 +
* stub_error) times the ratio. The parameters come from the test.

.subckt current_mirror IN OUT S B
Bin S IN i = 1u * (v(S) - v(IN) - 0.3)
Bout S OUT i = {stub_ratio} * (1 + {stub_error})
+              * ({stub_follow} * 1u * (v(S) - v(IN) - 0.3) + (1 - {stub_follow}) * 0.52u)
.ends current_mirror
