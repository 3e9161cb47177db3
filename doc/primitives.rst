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
diff_pair      fingers a side odd or below 2, no dummy
current_mirror ratio not a whole number of at least 1, no output, no dummy
guard_ring     width below 0.30 um, kind other than p or n, box under 0.42 um
============== =====================================================================

4 Cells signed off
==================

The configuration signoff/primitives.toml lists the cells in the table below.
The sizes are those the comparator is planned with (input devices of
10 um / 1 um a side, PMOS preamplifier load and mirror). The PMOS size is a
first cut and follows the comparator sizing once that is in code.

================ ===== ============ ======== ======== ===============
Cell             Type  W per finger L        Fingers  Ratio or ring
================ ===== ============ ======== ======== ===============
diff_pair        nmos  5.0 um       1.0 um   2 a side
current_mirror   pmos  2.0 um       2.0 um   2 in     1
current_mirror_n nmos  5.0 um       1.0 um   2 in     1
diff_pair_p      pmos  5.0 um       1.0 um   2 a side
guard_ring       nmos  1.0 um       1.0 um   1        p+ ring 0.5 um
guard_ring_n     pmos  1.0 um       1.0 um   1        n+ ring 0.5 um
================ ===== ============ ======== ======== ===============

The NMOS mirror is drawn at the size of the tail mirror. The PMOS pair is not
used by the comparator and is listed so that the PMOS form of the generator
is held clean in DRC and LVS.

Five more cells hold the generators at the ends of their ranges, because some
rules bind only at small sizes. They are listed in the table below and are
checked in DRC, LVS and extraction only.

============= ===== ============ ======== ========= ===============
Cell          Type  W per finger L        Fingers   Ratio or ring
============= ===== ============ ======== ========= ===============
pair_min_n    nmos  0.15 um      0.13 um  2 a side
pair_min_p    pmos  0.15 um      0.13 um  4 a side
mirror_min_n  nmos  0.30 um      0.13 um  1 in      2 and 3
mirror_long_p pmos  10.0 um      8.0 um   1 in      4
ring_min_n    pmos  0.15 um      0.13 um  1         n+ ring 0.30 um
============= ===== ============ ======== ========= ===============

The PMOS rows of minimum width first failed pSD.b (pSD notch) because the
PCells' own pSD reaches past the row's common pSD at that width. The row's
pSD now covers the PCells' extent.

5 Results after extraction
==========================

The figures below come from ``signoff run signoff/primitives.toml`` on
2026-12-21 (signoff 1.6c), with Magic extraction including wire resistance
(parasitics = "rc"). DRC found no violation on the kit's deck (density and
antenna rules not run), and LVS matched every device and port of each cell.

The area and wiring figures are given in the table below.

================ ========== ===========
Cell             Area (um2) Wiring (fF)
================ ========== ===========
diff_pair        190.8      18.4
current_mirror   204.6      20.7
current_mirror_n 180.2      17.0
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
mirror_error   +/-1 %        -0.0004 %    0.0002 %     -0.0019 %
============== ============= ============ ============ ============

The pair offset was compared with a hand estimate from the extracted source
wiring. The resistances from the S label to the four input fingers differ by
about 0.6 ohm, and 0.6 ohm at 0.65 uA a finger is about 0.4 uV, against
0.46 uV simulated.

The Metal2 tracks are stacked above and below the row, so the two sides of
the pair do not see the same wiring. In the same extraction D1 carries
4.2 fF and D2 5.2 fF, and G1 4.6 fF and G2 5.6 fF. No row measures this
imbalance, which matters for a dynamic offset and not for the DC rows.

6 Run time
==========

``signoff run signoff/primitives.toml`` took 6.1 s of wall time on the
8-core machine of 2026-12-21, after ``make views`` (0.6 s). The whole
``bash .ci/run`` took 13 s to 14 s there. The run was not timed on a 2-core
machine.

7 Open
======

The rppd ladder segment and the triode-NMOS sub-ladder are not built yet.
Their rows (ladder_unit_error, subladder_tap_error) stand in signoff/pending.
