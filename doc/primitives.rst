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

2 Ports
=======

The ports of each primitive are given in the table below.

============== ================================ ==================================
Primitive      Ports                            Meaning
============== ================================ ==================================
diff_pair      D1 D2 G1 G2 S B                  drains, gates, common source, body
current_mirror IN OUT S B (OUT1, OUT2 ... )     diode input, outputs, source, body
guard_ring     D G S RING                       test device, ring
============== ================================ ==================================

3 Parameters and checks
=======================

The generators stop with an error on the parameters in the table below.

============== =====================================================================
Primitive      Refused
============== =====================================================================
all MOS        finger width below 0.15 um, length below 0.13 um, either off the 5 nm grid
all MOS        finger width below 0.30 um that is not a multiple of 10 nm
diff_pair      fingers a side odd or below 2, no dummy
current_mirror ratio not a whole number of at least 1, no output, no dummy
guard_ring     width below 0.30 um, kind other than p or n, box under 0.42 um
============== =====================================================================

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

A probe outside CI drew 45 cells at random within the ranges of section 3
(a p+ or n+ ring, a pair or a mirror, either device type, widths and lengths
on the 5 nm grid, uniform in one draw of 15 and log-uniform in one of 30).
Five widths were refused with the message above, and the other 40 cells
were clean in DRC, LVS and extraction (``signoff run ... --only
drc,lvs,pex`` on 2026-12-22). The drawing script was not kept.

5 Results after extraction
==========================

The figures below come from ``signoff run signoff/primitives.toml`` on
2026-12-22 (signoff 1.6c), with Magic extraction including wire resistance
(parasitics = "rc"). DRC found no violation on the kit's deck (density and
antenna rules not run), and LVS matched every device and port of each of
the 15 cells.

The area and wiring figures of the cells in use are given in the table
below.

================ ========== ===========
Cell             Area (um2) Wiring (fF)
================ ========== ===========
diff_pair        190.8      18.4
current_mirror   96.9       9.3
current_mirror_n 847.2      66.7
diff_pair_p      205.5      20.7
guard_ring       27.4       1.6
guard_ring_n     33.1       2.3
================ ========== ===========

The matching rows are given in the table below. The pair is biased at 2.6 uA
of tail current with both gates at 0.55 V and the drains held 0.37 V below
VDD (benches/pair.sp). The mirror carries 0.52 uA with its output held at
the input voltage (benches/mirror.sp). Mismatch is not simulated in these
rows.

============== ============= ============ ============ ============
Row            Limit         tt           ss_cold      ff_hot
============== ============= ============ ============ ============
pair_offset    +/-0.1 mV     0.00046 mV   0.00045 mV   0.00046 mV
mirror_error   +/-1 %        0.0002 %     0.0003 %     -0.0002 %
============== ============= ============ ============ ============

The pair offset was compared with a hand estimate from the extracted source
wiring of the same pair cell in the run of 2026-12-21. The resistances from
the S label to the four input fingers differ by about 0.6 ohm, and 0.6 ohm
at 0.65 uA a finger is about 0.4 uV, against 0.46 uV simulated.

The Metal2 tracks are stacked above and below the row, so the two sides of
the pair do not see the same wiring. In the extraction of 2026-12-21 D1
carried 4.2 fF and D2 5.2 fF, and G1 4.6 fF and G2 5.6 fF. No row measures
this imbalance, which matters for a dynamic offset and not for the DC rows.

6 Run time
==========

``signoff run signoff/primitives.toml`` took 13.8 s of wall time for the
15 cells on the 8-core machine of 2026-12-22, after ``make views`` (1.0 s).
The whole ``bash .ci/run`` on a fresh clone with an empty HOME took 290 s
to 407 s there in four runs, most of it pytest (149 s to 214 s) and the
comparator's sign-off. The run was
not timed on a 2-core machine.

7 Open
======

The rppd ladder segment and the triode-NMOS sub-ladder are not built yet.
Their rows (ladder_unit_error, subladder_tap_error) stand in signoff/pending.
