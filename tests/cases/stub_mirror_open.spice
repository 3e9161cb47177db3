* stub_mirror_open.spice: stand-in current mirror with an open output
* ===========================================================================
* stub_mirror_open.spice  Stand-in mirror, nothing on the output
* ===========================================================================
* The input diode of stub_mirror.spice, and OUT left open.

.subckt current_mirror IN OUT S B
Bin S IN i = 1u * (v(S) - v(IN) - 0.3)
.ends current_mirror
