.. ===========================================================================
.. primitives.rst    Datasheet of the layout primitives
.. ===========================================================================

==========================
Layout primitives
==========================

1 Design
========

Each primitive is a Python class under miramp/primitives that draws its
layout with klayout.db and SG13_dev PCells and writes its SPICE subcircuit
by separate code from the same parameters. Devices are single-finger PCells
(ng = 1) in one row, each with its own Activ. Sources and drains are taken up
on Metal1 to horizontal Metal2 tracks above the row, and gates down to Metal2
tracks below it. The row sits inside a guard ring that ties the body, p+ for
NMOS and n+ in n-well for PMOS. Every port is labelled on metal in the top
cell.

The differential pair places its fingers ABBA (repeated for more fingers) with
one dummy at each end, and the right half of the row is mirrored. The current
mirror spreads the fingers of its input and outputs evenly and folds the order
into a palindrome, with one dummy at each end. Dummies have drain, gate,
source and body on the body net.

A guard ring alone holds no device, so the ring's test cells enclose one
device whose body the ring ties, and LVS then checks that connection.

The ladder segment is a run of equal rppd units in series from N0 to N8
with a dummy unit at each end, drawn with the kit's rppd PCell. Every unit
is drawn as two halves of half its width in parallel, one in each of two
rows, and the two halves sit side by side, so a linear sheet-resistance
gradient across the rows cancels in every unit. Along the rows a gradient
is not cancelled inside one segment. The junction between two units is one
Metal1 plate over both rows and the gap between them, through which the
current passes straight from one unit's heads to the next. The tap of each
node sits on its plate in that gap, where no current flows. The end dummies
are shorted by the end plates, which run 20 um past them and are stacked
from Metal1 to Metal5, because the current of an end node enters at its
tap and spreads sideways to both rows. A p+ ring on B encloses the segment.

The triode sub-ladder is a string of equal elements in series from N0 to
N16, each an sg13_lv_nmos with its gate on GN and, where the segment needs
it, a parallel sg13_lv_pmos with its gate on GP and its n-well on NW. The
NMOS string is one kit nmos PCell with one finger per element, so the
fingers share their diffusions and the string current flows through
diffusion only. An element wider than one finger is drawn as that many such
strings in parallel, one row each, and the PMOS rows follow above the NMOS
rows at the same finger pitch. Every junction is a vertical Metal3 strap
that drops through a via onto each row. The straps carry no current,
because the rows are equal, except at the two ends, where each row's end
strip joins its strap through vias along its whole length. No finger is
wider than 10 um, because the kit's MOS models lose their width scaling on
single fingers wider than about 12 um (a 24 um PMOS finger in triode read
77 % high, and a 64 um one 4.5 times high, in single ngspice runs on
2026-12-22). A p+ ring on B encloses the NMOS rows and an n+ ring on NW the
PMOS rows.

2 Ports
=======

The ports of each primitive are given in the table below.

================ ================================ ====================================
Primitive        Ports                            Meaning
================ ================================ ====================================
diff_pair        D1 D2 G1 G2 S B                  drains, gates, common source, body
current_mirror   IN OUT S B (OUT1, OUT2 ... )     diode input, outputs, source, body
guard_ring       D G S RING                       test device, ring
ladder_segment   N0 ... N8 B                      unit nodes (taps), body
triode_subladder N0 ... N16 GN GP NW B            ends and junctions, NMOS gates, PMOS
                                                  gates, n-well, body
================ ================================ ====================================

The sub-ladder without a PMOS has no GP or NW port.

3 Parameters and checks
=======================

The generators stop with an error on the parameters in the table below.

================ =====================================================================
Primitive        Refused
================ =====================================================================
all MOS          finger width below 0.15 um, length below 0.13 um, either off the 5 nm grid
all MOS          finger width below 0.30 um that is not a multiple of 10 nm
diff_pair        fingers a side odd or below 2, no dummy
current_mirror   ratio not a whole number of at least 1, no output, no dummy
guard_ring       width below 0.30 um, kind other than p or n, box under 0.42 um
ladder_segment   half width or length below the kit's 0.50 um, either off the 5 nm
                 grid, units not a whole number of at least 1, no dummy
triode_subladder fewer than 2 elements, a finger count not a whole number of at least 1,
                 a PMOS length other than the NMOS length, NMOS and PMOS finger widths
                 on either side of 0.30 um (the PCells' finger pitch changes there)
================ =====================================================================

Below 0.30 um the kit's nmos and pmos PCells draw source and drain contacts
only for a width that is a multiple of 10 nm, and at any other width they
draw a device that connects to nothing. The error names the width and the
two nearest allowed ones (0.155 um gives 0.15 um or 0.16 um).

A gate length that is an odd number of 5 nm steps puts the middle of the
gate between grid points. The row drawer moves the centre of the gate head
down onto the grid and draws every edge of the head, its contacts, Metal1
and Via1 from the gate's own edges or from that centre plus a whole number
of steps, so no shape is rounded on one edge only.

4 Cells signed off
==================

The configuration signoff/primitives.toml lists the cells in the table below.
The first three are drawn at the comparator's sizes from miramp/sizing
(input pair, PMOS preamplifier load with its mirror, and the bias cell's
NMOS tail mirror with two outputs), and pytest holds their netlists equal to
the subcircuits of the comparator and bias cell.

================ ===== ============ ======== ======== ===============
Cell             Type  W per finger L        Fingers  Ratio or ring
================ ===== ============ ======== ======== ===============
diff_pair        nmos  5.0 um       1.0 um   2 a side
current_mirror   pmos  1.0 um       1.0 um   1 in     1
current_mirror_n nmos  10.0 um      8.0 um   1 in     1 and 1
diff_pair_p      pmos  5.0 um       1.0 um   2 a side
guard_ring       nmos  1.0 um       1.0 um   1        p+ ring 0.5 um
guard_ring_n     pmos  1.0 um       1.0 um   1        n+ ring 0.5 um
================ ===== ============ ======== ======== ===============

The PMOS pair is not used by the comparator and is listed so that the PMOS
form of the generator is held clean in DRC and LVS.

Nine more cells hold the generators at the ends of their ranges and at
sizes where a drawing rule once failed. They are listed in the table below
and are checked in DRC, LVS and extraction only.

============== ===== ============ ======== ========= ===============
Cell           Type  W per finger L        Fingers   Ratio or ring
============== ===== ============ ======== ========= ===============
pair_min_n     nmos  0.15 um      0.13 um  2 a side
pair_min_p     pmos  0.15 um      0.13 um  4 a side
mirror_min_n   nmos  0.30 um      0.13 um  1 in      2 and 3
mirror_long_p  pmos  10.0 um      8.0 um   1 in      4
ring_min_n     pmos  0.15 um      0.13 um  1         n+ ring 0.30 um
pair_odd_n     nmos  0.7 um       0.185 um 2 a side
mirror_odd_p   pmos  0.16 um      7.995 um 1 in      4
pair_whole_n   nmos  2 um         4 um     2 a side
mirror_whole_p pmos  4 um         4 um     1 in      1
============== ===== ============ ======== ========= ===============

The PMOS rows of minimum width first failed pSD.b (pSD notch) because the
PCells' own pSD reaches past the row's common pSD at that width. The row's
pSD now covers the PCells' extent. The cells pair_odd_n and mirror_odd_p
failed V1.a and Cnt.d with the earlier gate head, which was centred on a
point between grid points. The cells pair_whole_n and mirror_whole_p give
their sizes as whole numbers, which must reach the netlist in um.

The ladder segment and the sub-ladders are drawn at the sizes of the ramp
generator sizing (section 5). The sub-ladder signed off by name is that of
segment 4, and the others follow as triode_subladder_0 to
triode_subladder_7. Their sizes are given in the table below, per finger,
with the number of parallel rows.

================== ===== ========== ========== ========== ========== ==========
Cell               Seg.  L          NMOS W     NMOS rows  PMOS W     PMOS rows
================== ===== ========== ========== ========== ========== ==========
triode_subladder_0 0     0.5 um     6.32 um    2          none
triode_subladder_1 1     0.5 um     8.26 um    2          9.44 um    7
triode_subladder_2 2     0.5 um     9.16 um    2          9.99 um    11
triode_subladder_3 3     0.5 um     7.405 um   3          9.87 um    9
triode_subladder   4     1 um       9.56 um    4          9.56 um    12
triode_subladder_5 5     1 um       8.03 um    5          9.26 um    13
triode_subladder_6 6     1 um       7.43 um    2          9.905 um   12
triode_subladder_7 7     0.5 um     6.66 um    1          8.88 um    6
================== ===== ========== ========== ========== ========== ==========

Every sub-ladder has 16 elements. The ladder segment holds 8 units of
67.19 um by 2.0 um (halves 33.595 um wide) with one dummy unit at each end.
Three more sub-ladder cells hold the generator at its smallest sizes and at
an odd-5 nm length: subladder_min_n (2 elements of 0.15/0.13 um, no PMOS),
subladder_min_p (the same with a 0.15/0.13 um PMOS) and subladder_odd
(3 elements, NMOS 0.7 um and PMOS 1.4 um, both 0.185 um long).

A probe outside CI drew 45 cells at random within the ranges of section 3
(a p+ or n+ ring, a pair or a mirror, either device type, widths and lengths
on the 5 nm grid, uniform in one draw of 15 and log-uniform in one of 30).
Five widths were refused with the message above, and the other 40 cells
were clean in DRC, LVS and extraction (``signoff run ... --only
drc,lvs,pex`` on 2026-12-22). The drawing script was not kept.

5 Ramp generator sizes
======================

miramp/sizing/rampgen.py sizes the main ladder unit, the sub-ladder
elements of every segment and the tap switches from the device tables
(rppd sheet and head resistance and mismatch, triode resistance and gate
current of both MOS types at the three corners). Each fine level must
settle within 0.05 LSB 20 ns after a 1 LSB step on 3.0 pF, which puts its
source resistance at 2225 ohm at most, and the sub-ladder must stay at
least 200 units above the main unit at every corner, so that its loading
stays within 0.08 LSB. The split of the 2225 ohm at junction 8 between the
switch and the string is searched, and the switches add their drain
junctions (0.8 fF per um of width) to the bus they drive. At the plan's
15 ohm no segment except 6 and 7 has a window between the two limits, and
the least costly change is a unit of 8.73 ohm, which was taken. The figures
below come from ``make sizing-rampgen`` on 2026-12-22.

The main unit is given in the table below.

============= ========== ================ =====================================
Corner        Ru         Ladder current   Unit
============= ========== ================ =====================================
tt            8.730 ohm  894.9 uA         67.19 um x 2.0 um, two halves in
ss_cold       9.484 ohm  823.8 uA         parallel, 134.4 um2, sigma 0.133 %
ff_hot        7.981 ohm  978.9 uA         (limit 0.156 %)
============= ========== ================ =====================================

The string resistance of each segment over its units is given in the table
below. Segment 0 needs no PMOS, and every other segment carries one.

======= ====== ========== ========== ====================== ======================
Segment L      NMOS W     PMOS W     Rsub at ss_cold         Rsub at ff_hot
======= ====== ========== ========== ====================== ======================
0       0.5 um 12.64 um   none       3199 to 4001 ohm       3040 to 3284 ohm
1       0.5 um 16.52 um   66.06 um   2957 to 3743 ohm       2181 to 2226 ohm
2       0.5 um 18.32 um   109.87 um  3316 to 3756 ohm       1706 to 1831 ohm
3       0.5 um 22.21 um   88.83 um   3630 to 3943 ohm       1598 to 1650 ohm
4       1 um   38.24 um   114.72 um  3642 to 4049 ohm       1903 to 1905 ohm
5       1 um   40.13 um   120.38 um  4065 to 4204 ohm       1861 to 1866 ohm
6       1 um   14.86 um   118.84 um  3739 to 4763 ohm       2749 to 2961 ohm
7       0.5 um 6.66 um    53.26 um   3835 to 4914 ohm       3105 to 3351 ohm
======= ====== ========== ========== ====================== ======================

The tap switches are transmission gates of 0.13 um length whose PMOS shares
the n-well of its sub-ladder on the segment's top node, because with the
well at VDD the PMOS is near cut-off in mid-range at ss_cold. Their widths
grow from the end junctions to junction 8 and are 2.2 um to 3.5 um of NMOS
alone in segment 0, 25 um to 67 um of NMOS and PMOS each in segment 3, and
1.0/4.0 um to 2.2/8.7 um (NMOS/PMOS) in segment 7. With them the bus of
segments 3 and 4 carries 4.5 pF rather than 3.0 pF, and the sizing settles
each level on that load.

The budget of section 3.4 of the plan is held as given in the table below,
in LSB. The gradient row holds the bow of one string from its resistance
gradient and from its gate current taken with their signs, since the
NMOS gates at VDD drive current into the string and its middle rises, while
a resistance rising along the string lowers it.

================ ======= ======= ======= =======
Contributor      tt      ss_cold ff_hot  Budget
================ ======= ======= ======= =======
loading          0.069   0.051   0.080   0.080
gradient         0.028   0.069   0.066   0.070
settling         0.020   0.050   0.005   0.050
ladder mismatch  0.256   0.256   0.256   0.300
element mismatch 0.020   0.044   0.012   0.100
================ ======= ======= ======= =======

6 Results after extraction
==========================

The figures below come from ``signoff run signoff/primitives.toml`` on
2026-12-22 (signoff 1.6c), with Magic extraction including wire resistance
(parasitics = "rc"). DRC found no violation on the kit's deck (density and
antenna rules not run), and LVS matched every device and port of each of
the 27 cells. The per-level sub-ladder figures come from the logs of
``signoff sim signoff/primitives.toml subladder`` at each corner on the same
day and netlists.

The area and wiring figures of the cells in use are given in the table
below.

================== ========== =========== ==================
Cell               Area (um2) Wiring (fF) Box (um)
================== ========== =========== ==================
diff_pair          190.8      18.4
current_mirror     96.9       9.3
current_mirror_n   847.2      66.7
diff_pair_p        205.5      20.7
guard_ring         27.4       1.6
guard_ring_n       33.1       2.3
ladder_segment     5258.8     425.4       71.89 x 73.15
triode_subladder_0 338.0      53.1        18.24 x 18.53
triode_subladder_1 2051.0     365.5       19.31 x 106.22
triode_subladder_2 3101.3     569.5       19.31 x 160.61
triode_subladder_3 2727.4     497.5       19.31 x 141.25
triode_subladder   5241.9     760.6       27.31 x 191.94
triode_subladder_5 5568.5     810.9       27.31 x 203.90
triode_subladder_6 4596.5     671.2       27.31 x 168.31
triode_subladder_7 1528.7     268.1       19.31 x 79.17
================== ========== =========== ==================

The matching rows are given in the table below. The pair is biased at 2.6 uA
of tail current with both gates at 0.55 V and the drains held 0.37 V below
VDD (benches/pair.sp). The mirror carries 0.52 uA with its output held at
the input voltage (benches/mirror.sp). Mismatch is not simulated in these
rows.

=================== ============= ============ ============ ============
Row                 Limit         tt           ss_cold      ff_hot
=================== ============= ============ ============ ============
pair_offset         +/-0.1 mV     0.00046 mV   0.00045 mV   0.00046 mV
mirror_error        +/-1 %        0.0002 %     0.0003 %     -0.0002 %
ladder_unit_error   0.2 %         0.207 %      0.191 %      0.226 %
subladder_tap_error 0.15 step     0.024 step   0.053 step   0.066 step
=================== ============= ============ ============ ============

The ladder segment carries the sized ladder current of 895 uA with N0 at
0.30 V (benches/ladder.sp), and every unit's drop is compared with the mean
drop. Each sub-ladder string lies across one main unit (7.8125 mV) with its
n-well on the top of its segment: that of segment 0 from 0.30 V, that of
segment 4 from 0.55 V and that of segment 7 up to 0.80 V
(benches/subladder.sp). The tap error of each level is given in the table
below, in steps, beside the bow that the sizing model gives from the triode
table for the same string.

============= ========== ========== ========== ========== ========== ==========
Level         tt         model      ss_cold    model      ff_hot     model
============= ========== ========== ========== ========== ========== ==========
from 0.30 V   0.0214     0.0220     0.0498     0.0536     0.0657     0.0663
from 0.55 V   0.0243     0.0113     0.0325     0.0507     0.0597     0.0532
up to 0.80 V  0.0224     0.0258     0.0534     0.0557     0.0056     0.0046
============= ========== ========== ========== ========== ========== ==========

Eight of the nine agree within 56 % and the one at 0.55 V on tt is 2.2
times the model. The string currents agree within 2 % (2.62 uA measured and
2.65 uA in the model for segment 0 on tt). At 0.30 V on ff_hot most of the
bow is gate current: the gradient alone gives 0.019 step.

The unit error was compared with a calculation from the extracted wiring
of the segment (``signoff extract signoff/primitives.toml ladder_segment`` on
2026-12-22, reduced with numpy outside the repository). Reducing the
resistor network that Magic extracted for N0,
with 1 A into the tap and the two unit-0 terminals held equal, gives
0.1011 ohm. The same for an inner plate (N4) gives 0.1536 ohm from one
unit's terminals to the next, with the tap at half of it. The end unit
therefore carries 0.1011 - 0.0768 = 0.0243 ohm more than an inner unit,
which on a mean unit of 8.89 ohm at tt puts it 0.0243 x 6/8 / 8.89 =
0.205 % above the mean, against 0.207 % from the bench. Magic's network
puts 0.154 ohm of plate on every unit, 1.7 % of the unit, where a straight
Metal1 plate of that size would carry a few milliohm; it is the same on
every unit and does not enter the row.

The pair offset was compared with a hand estimate from the extracted source
wiring of the same pair cell in the run of 2026-12-21. The resistances from
the S label to the four input fingers differ by about 0.6 ohm, and 0.6 ohm
at 0.65 uA a finger is about 0.4 uV, against 0.46 uV simulated.

The Metal2 tracks are stacked above and below the row, so the two sides of
the pair do not see the same wiring. In the extraction of 2026-12-21 D1
carried 4.2 fF and D2 5.2 fF, and G1 4.6 fF and G2 5.6 fF. No row measures
this imbalance, which matters for a dynamic offset and not for the DC rows.

7 Ladder unit error
==================

The ladder row misses by up to 0.026 % at the end units. The inner six
units lie 0.069 % below the mean at tt and within 0.001 % of one another. The end units carry
the spread of the end plate from the one tap through which the bench
feeds the current. In the ramp generator the segments abut and the current
passes the end plates straight through, but no bench of the primitive can
feed it so. The attempts are given in the table below, each from ``signoff
sim signoff/primitives.toml ladder --corner tt`` on 2026-12-22 after the
layout change named.

======================================================== ============= ===========
Attempt                                                  Unit          unit_error
======================================================== ============= ===========
Metal1 end plate over the dummy                          43 x 2.5 um   0.191 %
Metal1 to Metal5, plate run 12 and 20 um past the dummy  43 x 2.5 um   0.125, 0.087 %
Same, 12 um and 30 um past dummy                         73.66 x 1.5   0.448, 0.227 %
TopMetal1 and TopMetal2 added over the end plates        73.66 x 1.5   0.448 % (no change)
End taps on TopMetal2                                    73.66 x 1.5   0.630 %
Plate run 60 um past the dummy                           73.66 x 1.5   not finished: Magic ran
                                                                       33 min, and slits needed
Metal1 to Metal5, 20 um past the dummy (drawn now)       67.19 x 2.0   0.207 %
======================================================== ============= ===========

Plates wider than 30 um in both directions need slits (Slt.c on every
metal), which bounds the run past the dummy near 25 um. Magic's extraction
did not change with the TopMetal layers over the plates, which was not
followed further. The row stands in signoff/pending with its figures.

8 Run time
==========

``signoff run signoff/primitives.toml -j 2`` took 143 s of wall time for
the 27 cells on the 8-core machine of 2026-12-22 (DRC 35 s, LVS 42 s,
extraction and the benches the rest), after ``make views`` (5 s). Before
the ladder cells it took 13.8 s for 15 cells.

The whole ``bash .ci/run`` on a fresh clone with an empty HOME took 526 s
there on 2026-12-22 (pytest 253 s). Before the ladder cells it took 290 s
to 407 s in four runs. The run was not timed on a 2-core machine.

9 Open
======

The ladder row stands in signoff/pending (section 7). Its bench draws the
ladder current from the supply, as the reference buffers will. Sign-off
refuses a deck that never uses the corner's supply unless the row gives a
reason, and the locked row gives none; the figure does not depend on the
supply.

The sizing departs from the plan in four places, and none of them has had a
design review yet: the unit is 8.73 ohm and the ladder current 895 uA
(plan: 15 ohm, 520 uA), the string's gate current is counted in the
gradient budget, the switch PMOS sits in its sub-ladder's well, and the
switches add up to 1.5 pF to the 3.0 pF bus. The ramp generator, which
draws the switches and joins the segments, is not built, so the loading,
settling and mismatch figures above are the sizing model's and no bench has
measured them.
