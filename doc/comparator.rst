.. ===========================================================================
.. comparator.rst    Datasheet of the column comparator
.. ===========================================================================

==========================
Column comparator
==========================

1 Design
========

The comparator has three stages. The preamplifier is one NMOS pair with a
long NMOS tail from VBN. Each pair drain reaches its preamplifier output
through an NMOS cascode whose gate is VBC, so the output's swing no longer
moves the input device's drain. Each output carries a diode-connected PMOS
load, a cross-coupled PMOS of alpha = 0.75 of the load (gate on the other
output) and a PMOS bleed source from VBP. The bleed carries b = 0.8 of the
side current at 0.3 V, set by a replica of the pair and tail in the bias
cell with its gates at VRB. At balance the diode carries
(I - b I(0.3 V)) / (1 + alpha) of the side current I, while a differential
signal current reaches it amplified by up to 1 / (1 - alpha). PMOS mirrors
(k = 1) copy the diode currents through PMOS cascodes at VBL into the
decision stage, a diode NMOS (beta A) and a cross-coupled NMOS (beta B) on
each node over a common-source diode that lifts the nodes.

A hold PMOS runs from each preamplifier output, gate at VBH, through an
NMOS hold cascode at VBC into the other side's pair drain. When the ramp is
far from the pixel, the idle output rises until its hold carries its bleed
and the current of its cross-coupled load (whose gate sits on the low
conducting output) into the conducting input device, or until the bleed
leaves saturation where the hold cascode caps the hold. It stops about 190
mV to 280 mV above balance instead of at VDD. The hold cascode shares its
gate and source with that side's own cascode, so the hold can take at most
a third (2 um of 6 um) of the conducting side's current. Without that
limit, at 0.30 V on ss_cold with the ramp 60 mV below the pixel, the
starved tail (0.83 uA) could not carry both bleeds (2 x 0.47 uA), the
conducting output rose above the idle one and OUT took the wrong state
(section 8.3).

The output buffer is an NMOS pair on the decision nodes into a PMOS mirror.
Its tail is a floor device from VBN in parallel with a self-biased device
whose gate sits on the mirror's diode node, so the buffer keeps its speed
on ss_cold, where the self-biased part alone carried 0.1 uA. A PMOS gain
stage with an NMOS load from VBN follows the buffer output. It drives the
output inverter, which drives the 20 fF load, and puts the inverter's input
at a rail 250 uV past the trip point, so the inverter draws no through
current there. OUT is high while INP is above INM.

VBL is the gate of a PMOS diode in the bias cell fed by a copy of the tail
reference. When the pair is fully steered, the conducting diode carries the
whole tail less one bleed, and the cascode then holds its mirror out of
saturation, which limits the steered mirror current.

The bias cell is shared by 64 columns. IREF flows into a copy of the column
tail, and VBN reaches the columns through a series rppd. The bleed replica
is a copy of the tail and pair with both gates at VRB, whose drains feed a
PMOS diode of five fingers of the bleed's finger, so that each bleed of two
fingers carries 0.8 of the replica's side current. VBC comes from a replica
at VRT. A tail copy carries one pair finger with its gate at VRT, which
passes half the tail as each finger of a fully steered column does, and a
PMOS copy of the VBL diode feeds the other half of that tail copy up an rppd
(0.5 um x 55 um) and a cascode diode. The column's pair drains then sit one
rppd drop and one cascode VGS difference above the steered tail node at
0.8 V. VBH comes from a replica of one column half at VRB (half a tail copy,
pair half, cascode, diode load, cross load and bleed). A narrow pair finger
beside it (1/1, gate at VRB) sinks a share of the replica's side current
through a hold copy of four hold fingers whose gate and drain are VBH and
whose source is the replica's output. VBH is therefore one hold VSG below
the balanced output at VRB, and the column's hold carries a fixed small
share of the diode current at balance (section 6.3).

A flat image steps all 64 columns at once, and their tails, bleeds,
cascodes and holds kick the bias lines through their gates (case D1). Each
line therefore carries a bypass of kit MOS fingers (10 um x 2 um) with
drain, source and bulk tied to a rail, 35,600 um2 of gate in all, and no
current. VBN takes NMOS fingers to VSS, VBC PMOS fingers in a well at VSS
(held in accumulation, because an inverted NMOS at 1 V leaks enough gate
current at ff_hot to pull the line down), and the other lines PMOS fingers
to VDD. Fingers longer than 2 um lose much of their capacitance above
30 MHz in the kit's non-quasi-static model, which the benches do not use.

The netlists are written by ``make views`` (``python3 -m miramp.build``)
into build/spice/comparator.spice and build/spice/comparator_bias.spice from
miramp/blocks/comparator.py and miramp/blocks/bias.py, with the sizes of
section 3. The input pair and the loads are instances of the diff_pair and
current_mirror primitives. The layout is not drawn yet, so every figure in
this datasheet is a schematic figure or a prediction of the sizing model,
as each section says.

2 Ports
=======

The ports of the comparator are given in the table below.

==== ========= ==============================================================
Port Direction Function
==== ========= ==============================================================
INP  input     pixel voltage, 0.3 V to 0.8 V
INM  input     ramp voltage, 0.3 V to 0.8 V
OUT  output    high while INP is above INM, drives 20 fF
VBN  input     tail, buffer floor and gain-stage load gates, from the bias cell
VBP  input     bleed gate, from the bias cell
VBL  input     mirror cascode gate, from the bias cell
VBC  input     preamplifier and hold cascode gate, from the bias cell
VBH  input     hold gate, from the bias cell
VDD  supply    1.2 V (1.08 V to 1.32 V)
VSS  supply    ground
==== ========= ==============================================================

The ports of the bias cell are given in the table below.

==== ========= ==============================================================
Port Direction Function
==== ========= ==============================================================
IREF input     reference current, 3.2 uA into the cell
VRB  input     ramp bottom, 0.3 V, gate of the bleed and hold replicas
VRT  input     ramp top, 0.8 V, gate of the cascode replica
VBN  output    tail gate of 64 columns, through a 0.5 um x 10 um rppd
VBP  output    bleed gate of 64 columns
VBL  output    mirror cascode gate of 64 columns
VBC  output    preamplifier cascode gate of 64 columns
VBH  output    hold gate of 64 columns
VDD  supply    1.2 V
VSS  supply    ground
==== ========= ==============================================================

3 Sizes
=======

The sizes are given in the table below. They are the defaults of ``Sizing``
in miramp/sizing/comparator.py.

========================= ===== ====== ====== ===============================
Device                    Type  W (um) L (um) Condition
========================= ===== ====== ====== ===============================
input pair, each side     nmos  10     1      two 5 um fingers (diff_pair)
tail                      nmos  10     8      3.2 uA at its reference
preamplifier cascode      nmos  4      0.5    gate at VBC
hold                      pmos  1      0.5    gate at VBH
hold cascode              nmos  2      0.5    gate at VBC
diode load, each side     pmos  2      0.5    current_mirror input
cross-coupled load        pmos  1.5    0.5    alpha = 0.75
bleed, each side          pmos  2      6      two 1 um fingers, b = 0.8
mirror, each side         pmos  2      0.5    k = 1, current_mirror output
cascode, each side        pmos  2      1      gate at VBL
decision diode (A)        nmos  1.8    1      six 0.3 um fingers
cross-coupled (B)         nmos  0.9    1      three 0.3 um fingers, B/A = 0.5
common-source diode       nmos  2      2
buffer inputs             nmos  1      1
buffer mirror load        pmos  0.5    1
buffer floor tail         nmos  0.9    8      gate at VBN
buffer self-biased tail   nmos  0.15   16     gate on the mirror diode
gain stage                pmos  0.3    0.5    gate on the buffer output
gain-stage load           nmos  0.6    8      gate at VBN
output inverter           both  0.5    0.13
reference and tail copies nmos  10     8      bias cell, current_mirror
VBP diode                 pmos  5      6      bias cell, five 1 um fingers
VBL diode                 pmos  6      1      bias cell, fed by a tail copy
VBN filter                rppd  0.5    10     bias cell, about 5.2 kohm
VBC pair finger           nmos  5      1      bias cell, gate at VRT
VBC feed                  pmos  3      1      bias cell, gate at VBL
VBC shift                 rppd  0.5    55     bias cell, about 31 kohm
VBC cascode diode         nmos  0.5    0.5    bias cell
VBH tail copy             nmos  5      8      bias cell, gate at IREF
VBH pair finger           nmos  1      1      bias cell, gate at VRB
VBH hold copy             pmos  4      0.5    bias cell, four 1 um fingers
VBN bypass                nmos  13000  2      1300 10 um fingers, to VSS
VBP bypass                pmos  3000   2      300 fingers, well at VDD
VBL bypass                pmos  800    2      80 fingers, well at VDD
VBC bypass                pmos  800    2      80 fingers, well at VSS
VBH bypass                pmos  200    2      20 fingers, well at VDD
========================= ===== ====== ====== ===============================

The VBC and VBH replicas also hold one copy each of the preamplifier
cascode, and the VBH replica one copy of the pair half, diode load, cross
load and bleed. The decision ratio and areas were set from the latch margin
of section 5, and the other sizes by the attempts of section 8.

4 Noise and current
===================

The figures of sections 4 to 6 were printed by
``signoff sim signoff/comparator.toml noise supply offset delay cin
--schematic -j 4``, run on 2026-12-22 at 20:57 UTC on the netlists of
``make views`` at commit d682557 (the circuit of this datasheet). The noise bench holds the trip point with a
DC-only servo and integrates the input noise from 1 Hz to 10 MHz. It first
takes the gain from INP to OUT at 1 Hz, and prints no noise figure at a
level whose gain is below half the supply over 250 uV (2160 to 2640 from
1.08 V to 1.32 V), because a cell with less gain cannot take its output to
a rail with the delay rows' overdrive and a stuck one reads no noise. The
schematic's least gain is 5.1e5 (0.80 V on ss_cold), from the same run. The input noise is given in the table below, in uV rms, against
the limit of 150 uV.

======== ====== ====== ====== ==================
Corner   0.30 V 0.55 V 0.80 V Margin at worst
======== ====== ====== ====== ==================
tt       120.7  118.5  119.1  29.3 uV (20 %)
ss_cold  136.7  111.7  112.7  13.3 uV (8.9 %)
ff_hot   145.4  142.4  142.3  4.6 uV (3.1 %)
======== ====== ====== ====== ==================

The supply bench finds the trip point at each level (pixel at the level,
bisected in 24 steps between -4 mV and +4 mV of input difference) and sets
the output low and high 250 uV each side of it. It then sets each state
again with the ramp at the far end of the range (0.8 V for output low,
0.3 V for output high; where the level is that end, the pixel takes the
other end). Each row figure is the larger of the two states. The row
figures are given in the table below, in uA, against the limit of 5 uA.

======== ============ ============ ============ =========
Corner   0.30 V       0.55 V       0.80 V       Ramp
         low / high   low / high   low / high
======== ============ ============ ============ =========
tt       4.38 / 4.52  4.44 / 4.30  4.71 / 4.57  4.25
ss_cold  4.16 / 4.21  4.32 / 4.23  4.62 / 4.53  4.00
ff_hot   4.61 / 4.65  4.61 / 4.45  4.69 / 4.65  4.44
======== ============ ============ ============ =========

The worst current is 4.71 uA at 0.80 V on tt with the output low,
0.29 uA (5.7 %) inside the limit. The ramp column is the mean over a staircase ramp from 0.3 V to
0.8 V in 64 steps at 10 MHz with the pixel at 0.55 V (current_ramp).

The bias cell current, printed by the same supply runs, is given in the
table below. It includes IREF and is shared by 64 columns. It lies above
the plan's 13 uA at tt and ff_hot, because the VBC replica runs on a whole
tail copy (3.2 uA).

======== ========= ===============
Corner   Bias cell Share of column
======== ========= ===============
tt       13.93 uA  0.218 uA
ss_cold  11.62 uA  0.182 uA
ff_hot   14.66 uA  0.229 uA
======== ========= ===============

The preamplifier currents at balance were printed by
``python3 -m miramp.scan --bench tail`` (benches/tail.sp) on the same
netlists on 2026-12-22. They are given in the table below, in uA. The tail
ratio is I(0.3 V) / I(0.8 V), held at 0.85 or more at ff_hot for finding
V1. The diode at 0.30 V on ss_cold carries 0.079 uA, 0.13 of the side
current (finding S3).

======== ======== ======== ========== ========= =========
Corner   Side at  Side at  Tail ratio Bleed at  Diode at
         0.30 V   0.80 V              0.30 V    0.30 V
======== ======== ======== ========== ========= =========
tt       1.339    1.700    0.788      1.044     0.167
ss_cold  0.612    1.649    0.371      0.472     0.079
ff_hot   1.534    1.721    0.891      1.145     0.218
======== ======== ======== ========== ========= =========

5 Offset and hysteresis
=======================

The offset bench sweeps the ramp input INM with the pixel input held at the
level. A coarse DC sweep of 400 uV steps over +/-64 mV of input difference
finds the trip point, and two sweeps of 5 uV steps over +/-1 mV around it
find the upward trip (difference rising) and the downward trip. The coarse
trip lies within 200 uV of the upward one, so a hysteresis of up to 0.8 mV
is resolved, and a cell with more prints no figure. The planted
half-width input device reads 14.1 mV to 43.7 mV in this search
(``signoff run signoff/comparator.toml`` on 2026-12-22 at 19:30 UTC, commit
97b8639). Each DC
point starts from the one before, so a latching decision stage keeps its
state through a sweep. The offset is the mean of the two interpolated trips,
and the hysteresis is the distance between the 5 uV intervals in which the
two sweeps cross. Under sign-off the bench runs once on the nominal models
(the systematic offset rows) and 40 times on the kit's mismatch models at
every corner (the sigma and hysteresis rows), with seeds 1 to 40, one for
each sample. Sign-off's header loads the mismatch sections of the LV and HV
MOS, resistor, capacitor and HBT libraries. The sigma rows take the sample
standard deviation, divided by N - 1 for N samples.

The systematic offset of the nominal schematic is given in the table below,
in mV, against the limit of +/-0.5 mV.

======== ======= ======= =======
Corner   0.30 V  0.55 V  0.80 V
======== ======= ======= =======
tt       0.017   0.032   0.038
ss_cold  0.007   0.037   0.042
ff_hot   0.002   0.008   0.013
======== ======= ======= =======

The offset sigma of 40 samples is given in the table below, in mV, against
the limit of 3 mV, with the sigma of vos_080 - vos_030 in each sample
(the stretch row offset_spread, 0.25 mV, which gates nothing).

======== ====== ====== ====== ======
Corner   0.30 V 0.55 V 0.80 V Spread
======== ====== ====== ====== ======
tt       1.54   1.73   1.80   0.43
ss_cold  1.56   2.24   2.31   1.05
ff_hot   1.69   1.74   1.79   0.24
======== ====== ====== ====== ======

The worst offset sigma is 2.31 mV at 0.80 V on ss_cold, 0.69 mV (23 %)
inside the limit. The hysteresis was 0 in every one of the 120 samples at
every level, so each upward and downward sweep crossed in the same 5 uV
interval. The spread misses its stretch target on tt and ss_cold and meets
it on ff_hot. It is
largest on ss_cold, where the mirrors run near triode at 0.55 V and 0.80 V
(case W4), so the decision stage and buffer refer more of their mismatch to
the input there than at 0.30 V.

The latch margin of the decision stage was computed with the kit's
coefficient (3.9 mV um for one NMOS). The loop latches where
(beta B / beta A)^2 exp(sum dVT / n VT) > 1. With B/A = 0.5, A of 1.8 um2
and B of 0.9 um2, the four devices' summed sigma is 7.1 mV, and the
threshold at 0.30 V on ss_cold (n VT about 28 mV) is 2 n VT ln 2 = 39 mV,
or 5.5 sigma. With the earlier B/A = 0.6 and A of 1.5 um2 it was 3.9 sigma
(case W6).

The comparison of sign-off's samples with CACE and the scan deck in the
rest of this section was made on the circuit before this revision
(section 8.2, step 17) and was not rerun on the cascoded preamplifier.
That netlist was run by CACE with seeds 1 to 40 (CACE datasheet of the
comparator, figures of 2026-12-22, run of 04:47 UTC). Its noise, delay and
systematic offset equal those of ``signoff sim``, but its offset sigma was
1.57 mV to 2.20 mV against 2.03 mV to 2.65 mV, 17 % to 23 % lower at every
corner and level. The two runs use the same seeds but not the same draws.
The CACE template, like the scan's offset deck
(``miramp.scan.deck("offset", Sizing(), corner, scan.corners(), seed=N)``),
loads only the mismatch section of the LV MOS library. Sign-off's header
also loads those of the HV MOS, resistor, capacitor and HBT libraries, and
with these four sections added the scan's deck gives sign-off's samples
exactly. Of the devices those four sections cover, the comparator and bias
cell hold only the VBN filter, an rppd that carries no DC current.

This was checked on 2026-12-22 on the netlists of ``make views``, with
``signoff sim signoff/comparator.toml offset --schematic -j 2`` (40 samples
at each corner, the figures of the tables above again) and with a working
script, not kept, that ran the scan's deck through
``miramp.sizing.sweep.run_deck`` with and without the four sections. The
first sample at tt is given in the table below, in mV. The deck with the
four sections also gave sign-off's samples 2 and 3 at tt and samples 1 to 3
at ss_cold and ff_hot to the printed digits.

================================ ======= ======= =======
Seed 1 at tt                     0.30 V  0.55 V  0.80 V
================================ ======= ======= =======
sign-off                         -0.672  -1.162  -1.468
scan deck                        -0.142  -0.277  -0.352
scan deck with the four sections -0.672  -1.162  -1.468
================================ ======= ======= =======

The sigma of each set of 40 draws is given in the table below, in mV,
divided by N - 1. The scan deck's set equals the CACE figures to the printed
digits. A third set at tt was drawn by ``signoff sim
signoff/comparator.toml offset --schematic --corner tt --seed 2 -j 2``
(seeds 20001 to 20040, 2026-12-22).

======== ======================= ======================= =======================
Corner   Scan deck (CACE)        Sign-off, seeds 1 to 40 Sign-off, --seed 2
         0.30 / 0.55 / 0.80 V    0.30 / 0.55 / 0.80 V    0.30 / 0.55 / 0.80 V
======== ======================= ======================= =======================
tt       1.569 / 1.685 / 1.778   2.028 / 2.125 / 2.225   1.872 / 1.966 / 2.038
ss_cold  1.598 / 2.053 / 2.200   2.026 / 2.476 / 2.652   not run
ff_hot   1.577 / 1.628 / 1.694   2.054 / 2.095 / 2.162   not run
======== ======================= ======================= =======================

Within each set a seed gives nearly the same offset at every corner. Over
the 40 samples, vos_030 at tt correlates with vos_030 at ss_cold and at
ff_hot at 0.998 to 0.999, and with vos_080 at ss_cold at 0.91. Between the
two sets the offsets of one seed are unrelated (correlation -0.08 to +0.02
at each corner and level). Each set therefore carries one sampling error to
every corner and level, which is why the gap is about the same everywhere.
The sigma of 40 samples spreads by about 11 % for each set, or about 16 %
for the ratio of two sets, and the gap of 17 % to 23 % is 1.1 to 1.5 times
that. The third set lies between the two.

The estimators do not add to the gap. Sign-off's help names the statistic
"sigma" without its divisor, but with two samples at tt (``--samples 2``),
-0.672 mV and -2.832 mV at 0.30 V, it printed 1.527 mV, their difference
over the root of 2, which is the N - 1 form. The CACE script
(cace/scripts/sigma.py) uses Python's ``statistics.stdev``, also N - 1. The
sizing test of section 7 divides by N, which reads 1.3 % lower with 40
samples. The sign-off figures are the ones held to the row.

6 Delay, input capacitance and cascode bias
===========================================

6.1 Delay
---------

The delay bench finds the trip point at each level with the offset bench's
earlier search (200 uV steps over +/-32 mV, then 5 uV steps over +/-1 mV),
then steps INM in a 1 ns edge at 20 ns from a start on the
far side of the trip point to 250 uV past it, with 20 fF on OUT. The rise
takes the upward trip and the fall the downward one. The starts are
10 mV, 62.5 mV and 0.5 V from the trip point. A start beyond 0.3 V to 0.8 V
of INM is clipped to the range, but to no less than 10 mV, so at 0.80 V the
rise and at 0.30 V the fall have only the 10 mV start (from 0.81 V and
0.29 V), and at 0.55 V the 0.5 V start ends at the range's end. The delay
runs from 20 ns to the last crossing of half the supply by OUT, and each
figure is the longest of its starts. The bench splits that case at the last
crossing of the preamplifier outputs' difference through its value at the
trip point (recovery) and at the last crossing of the decision nodes'
difference through theirs (decision), and the rest is the output chain
(buffer, gain stage and inverter). The delay and its split are given in the
table below, in ns, with the start that gave the longest, against the limit
of 80 ns and the budget of 30 ns, 25 ns and 20 ns for the three parts.

======== ========= ======= ======== ========= ========= =======
Corner   Row       Delay   Start    Recovery  Decision  Output
======== ========= ======= ======== ========= ========= =======
tt       rise 0.30 121.9   10 mV    54.6      32.1      35.1
tt       rise 0.55 103.6   250 mV   48.8      20.7      34.0
tt       rise 0.80 96.7    10 mV    43.7      18.6      34.3
tt       fall 0.30 106.0   10 mV    54.4      22.8      28.7
tt       fall 0.55 92.4    250 mV   49.0      14.2      29.2
tt       fall 0.80 90.3    0.5 V    47.7      12.8      29.8
ss_cold  rise 0.30 210.5   0.5 V    75.2      96.7      38.6
ss_cold  rise 0.55 94.3    250 mV   38.5      17.0      38.8
ss_cold  rise 0.80 87.3    10 mV    31.7      15.8      39.8
ss_cold  fall 0.30 163.0   10 mV    68.8      63.8      30.4
ss_cold  fall 0.55 90.8    250 mV   39.1      12.2      39.6
ss_cold  fall 0.80 90.8    0.5 V    37.7      11.8      41.3
ff_hot   rise 0.30 133.0   62.5 mV  52.2      29.0      51.8
ff_hot   rise 0.55 125.5   62.5 mV  53.2      23.8      48.5
ff_hot   rise 0.80 115.2   10 mV    46.2      21.8      47.2
ff_hot   fall 0.30 105.1   10 mV    47.4      15.3      42.4
ff_hot   fall 0.55 105.2   62.5 mV  53.1      13.1      39.0
ff_hot   fall 0.80 102.8   62.5 mV  52.6      12.1      38.1
======== ========= ======= ======== ========= ========= =======

Every delay row still misses, by 7.3 ns (rise at 0.80 V on ss_cold) to
130.5 ns (rise at 0.30 V on ss_cold). Against the circuit before this
revision (101 ns to 265 ns, section 8.2) the worst case fell by 54 ns. The
output chain takes 28.7 ns to 51.8 ns in every row and never meets its 20
ns budget, and it is the largest part at ff_hot. The worst case is the rise
at 0.30 V on ss_cold from the 0.5 V start. There the idle output, held
about 280 mV above balance rather than at VDD, comes back in 75.2 ns, and
the decision nodes then swing on the diode's share of a side current of
0.61 uA (0.079 uA). The hold may take only a third of the conducting side's
current (section 1), so at 0.30 V on ss_cold it cannot carry the whole idle
bleed, and the idle output rises further than at the other levels. Without
that limit, and before the bias lines were bypassed, the same case
recovered in 31.8 ns (203.1 ns in all), but the comparator took the wrong
state far from balance (section 8.3). The bypass also shortened the delay
of a single column, whose own bench's bias cell it kicks (the same case was
222.5 ns before the bypass). The decision stage and output chain are the
subject of the next revision.

6.2 Input capacitance
---------------------

The input capacitance bench steps INM by 1 LSB (488.3 uV) in a 1 ns edge
from ramp levels of 0.30 V to 0.80 V in 0.1 V steps, with the pixel 62.5 mV,
10 mV and 2 mV below and above the ramp and once at the trip point, and
divides the charge that INM draws from the start of the edge to 20 ns
after it by the step. It prints no figure when the output did not take
both states before the steps, because the largest figure would then miss a
whole state. The figures are given in the table below, in fF, against the
limit of 40 fF.

======== ======= ========= ========== ======== =========================
Corner   Largest Output    Output     At trip  Where the largest occurs
                 low       high       point
======== ======= ========= ========== ======== =========================
tt       34.9    32.5      34.9       33.7     ramp 0.8 V, pixel +2 mV
ss_cold  35.9    35.9      35.6       35.4     ramp 0.8 V, pixel -2 mV
ff_hot   33.5    32.4      33.5       33.1     ramp 0.8 V, pixel +2 mV
======== ======= ========= ========== ======== =========================

The row is met in every state, with 4.1 fF (10 %) of margin at ss_cold. The
cascodes hold the pair drains still, so the idle output no longer multiplies
the input device's gate-drain capacitance (finding P1), and the largest
figures now come at the top of the range, where the input device carries
the most current and its drain has the least room (section 6.3).

6.3 Cascode bias and hold
-------------------------

``python3 -m miramp.cascode`` runs benches/cascode.sp at the three corners.
At each level and state it reads the bias cell's VBC, then sweeps the
column's VBC as an ideal source from 0.5 V to VDD in 5 mV steps with the
other biases from the bias cell. The pair and the cascodes count as
saturated where the kit model's saturation voltage (vdss) is not above
their drain-source voltage, for the devices of every side that carries at
least a quarter of the larger side current. The window's low end is the
lowest VBC at which every counted pair device is saturated, its high end
the highest at which every counted cascode is. The states are balanced
(INM at the level) and steered (INM at 0.30 V or 0.80 V). The windows from
the run of 2026-12-22 at 21:02 UTC (commit d682557, 5 s) are given in the
table below, in V, with the margins of the bias cell's VBC in mV. A star
marks an end on the limit of the sweep.

======== ===== ============ ======= ======= ====== ======= ======= =======
Corner   Level State        Low     High    Width  VBC     To low  To high
======== ===== ============ ======= ======= ====== ======= ======= =======
tt       0.30  balanced     0.500*  1.095   595    0.991   491     104
tt       0.30  steered 0.80 0.960   1.020   60     0.991   31      29
tt       0.55  balanced     0.710   1.070   360    0.991   281     79
tt       0.55  steered 0.30 0.700   1.025   325    0.991   291     34
tt       0.80  balanced     0.970   1.065   95     0.991   21      74
tt       0.80  steered 0.30 0.960   1.020   60     0.991   31      29
ss_cold  0.30  balanced     0.500*  0.990   490    0.978   478     12
ss_cold  0.30  steered 0.80 0.945   0.900   -45    0.978   33      -78
ss_cold  0.55  balanced     0.690   0.940   250    0.978   288     -38
ss_cold  0.55  steered 0.30 0.685   0.905   220    0.978   293     -73
ss_cold  0.80  balanced     0.955   0.940   -15    0.978   23      -38
ss_cold  0.80  steered 0.30 0.945   0.900   -45    0.978   33      -78
ff_hot   0.30  balanced     0.500*  1.210   710    0.995   495     215
ff_hot   0.30  steered 0.80 0.975   1.130   155    0.995   20      135
ff_hot   0.55  balanced     0.720   1.200   480    0.995   275     205
ff_hot   0.55  steered 0.30 0.710   1.135   425    0.995   285     140
ff_hot   0.80  balanced     0.980   1.195   215    0.995   15      200
ff_hot   0.80  steered 0.30 0.975   1.130   155    0.995   20      135
======== ===== ============ ======= ======= ====== ======= ======= =======

The states 0.55 V steered to 0.80 V repeat 0.30 V steered to 0.80 V to the
printed digits and are left out. At tt and ff_hot every window is open and
VBC lies inside with at least 15 mV to each end. At ss_cold the windows of
every steered state and of balance at 0.80 V are closed, and VBC sits
23 mV to 33 mV above the pair's low end and up to 78 mV above the cascodes'
high end, so there the cascodes run out of saturation while the pair stays
saturated. This is finding T5, and the loads that would open the window
cost the noise row at ff_hot (section 8.3). The replica keeps the pair side
because the input capacitance at 0.80 V on ss_cold grew as VBC fell: in a
working sweep of the cin bench with VBC as an ideal source (section 8.3)
it was 44.7 fF at 0.90 V, 36.6 fF at 0.94 V and 35.8 fF from the replica,
on the circuit of step 20 of that section.

The hold's current at balance, as a share of the diode load's current,
from the same run, is given in the table below in %, against the plan's
bound of 10 %, with VBC and VBH.

======== ======= ======= ====== ====== ======
Corner   VBC (V) VBH (V) 0.30 V 0.55 V 0.80 V
======== ======= ======= ====== ====== ======
tt       0.991   0.598   1.47   0.31   0.21
ss_cold  0.978   0.292   1.66   0.01   0.01
ff_hot   0.995   0.893   4.16   2.38   1.70
======== ======= ======= ====== ====== ======

The share is largest at 0.30 V, where the replica sits, and falls at higher
levels as the balanced output moves down (finding T4).

7 Sizing model
==============

The device tables (miramp/sizing/tables/mos.csv and output.csv) are written
by ``make tables`` (``python3 -m miramp.sizing.sweep``) from ngspice sweeps
of sg13_lv_nmos and sg13_lv_pmos at tt (27 C), ss (-40 C) and ff (85 C). They
hold gm/ID, current per um, output conductance, gate capacitance and drain
current noise at 1 kHz and 1 MHz relative to 2qI, at lengths of 0.5 um to
16 um, widths of 1, 4 and 16 um and gate voltages up to 1.2 V, and the drain
current against drain voltage. The width is a table axis because the kit's
current per um of width grows with the width, so devices drawn in fingers
are looked up finger by finger.

The model (``python3 -m miramp.sizing.comparator``) solves the tail node,
the replica bleed, the VBC and VBH replicas, the pair drain behind the
cascode, the cross-coupled loads, the hold current, the mirror current
through the cascode at VBL, the buffer with its floor and the gain-stage
load at each corner and level. The PMOS tables hold no body effect, so the
hold and its copy take a body coefficient of 0.17 V/V to 0.19 V/V from op
runs. Noise is the drain current noise of the devices at the preamplifier
outputs (hold devices included), and of the mirror, cascode, decision
devices and buffer referred through the mirror's small-signal current gain
and the gain of the cross-coupled loads. Offset is the threshold mismatch of
each device referred to the input, with the coefficients of 40-sample runs
of diode-connected device pairs on the kit's mismatch models at tt
(3.9 mV um NMOS, 3.0 mV um PMOS). The input capacitance is the input
device's intrinsic gate capacitance plus its gate-drain overlap (0.6 fF/um
from op runs) times one plus the gain from the gate to the pair drain,
which the cascode keeps small. The delay is split as the bench splits it.
The recovery is the idle output's fall from its steered level, where its
hold carries the idle bleed and cross-coupled load current or the hold
cascode caps it, and the settling after it. The decision is the later of
the decision stage's linear settling and the idle decision node's climb,
and the output chain is the buffer output's swing to the gain stage's trip
followed by the stage and inverter.

The systematic offset comes from the output chain. At balance the buffer
output sits one buffer-load VSG below VDD, while the gain stage trips with
its gate one stage VSG below VDD, so the buffer output must move by the
difference (about 37 mV on tt). The self-biased buffer tail (0.15/16) draws
gate current from the mirror diode, which the mirror copies to the output
and which closes part of that gap with no input (0.14 nA on tt, 3.2 nA to
3.5 nA on ff_hot, about 1.4 % of the buffer current there). The model takes
the gap times the output conductance less the gate current, over the
buffer's gm and the gain to the decision nodes (the pair's drain
conductance divided by the cascode's gain), with the gate current fitted
to op runs of one 0.15/16 NMOS at each corner. The model against the
schematic's nominal offset (section 5) is given in the table below, in mV,
as model and simulation.

======== =============== =============== ===============
Corner   0.30 V          0.55 V          0.80 V
======== =============== =============== ===============
tt       0.021 / 0.017   0.036 / 0.032   0.047 / 0.038
ss_cold  0.010 / 0.007   0.045 / 0.037   0.049 / 0.042
ff_hot   0.011 / -0.002  0.022 / 0.007   0.027 / 0.013
======== =============== =============== ===============

On ff_hot the gate current nearly cancels the gap, and the remainder lies
below what the model resolves: it extrapolates the VSG gap below the
tables' 1 um width and takes the output conductance at one drain voltage.

The model at the sizes in use is compared with the figures of sections 4
to 6 in the table below, as the model over the simulation. The current is
the larger of the balanced and steered predictions against the worst row
figure at the level, the offset is against the sigma of sign-off's 40
samples, and the delay and its parts are against the rise rows. The model's
figures were printed on 2026-12-22 at commit d2bf4f6 by a working
script, not kept, that evaluated ``Comparator(Sizing())`` at each point.

======== ===== ====== ======= ====== ======== ======== ====== ======
Corner   Level Noise  Current Offset Recovery Decision Output Delay
======== ===== ====== ======= ====== ======== ======== ====== ======
tt       0.30  -9 %   +3 %    -13 %  +19 %    -22 %    -10 %  +0 %
tt       0.55  -9 %   +6 %    -17 %  +2 %     -11 %    +4 %   +0 %
tt       0.80  -10 %  -0 %    -19 %  +6 %     -4 %     +11 %  +6 %
ss_cold  0.30  -12 %  +5 %    -14 %  +73 %    -21 %    -9 %   +15 %
ss_cold  0.55  -8 %   +2 %    -22 %  +2 %     -10 %    +39 %  +15 %
ss_cold  0.80  -10 %  +0 %    -24 %  +16 %    -6 %     +40 %  +23 %
ff_hot   0.30  -11 %  +3 %    -18 %  -8 %     -25 %    -24 %  -18 %
ff_hot   0.55  -12 %  +5 %    -18 %  -15 %    -20 %    -17 %  -17 %
ff_hot   0.80  -13 %  +3 %    -19 %  -6 %     -17 %    -14 %  -11 %
======== ===== ====== ======= ====== ======== ======== ====== ======

The model reads the current within 6 %, the noise 8 % to 13 % low, the
offset 13 % to 24 % low and the delay within 23 %. Of the parts, the
recovery at 0.30 V on ss_cold reads 73 % high (130.4 ns against 75.2 ns),
because the 0.5 V start there also collapses the tail, which the model
leaves out, and the output chain on ss_cold at 0.55 V and 0.80 V reads 40 %
high. The model's input capacitance is 28.5 fF to 34.1 fF against 33.5 fF to
35.9 fF from the bench (largest per corner: -3 %, -6 %, +2 %). The model
has no bias-line bypass, which changes the bench's figures by at most
12 ns of delay and 1.4 uV of noise (section 8.3).

The sensitivity run of the earlier circuit is kept here for its method. On
the netlist of step 16 of section 8, a 1 mV source in series with the gate
of one device at a time (a working script of 2026-12-22, not kept) moved
the trip point at 0.80 V on ss_cold by 1.0 mV for the pair, 0.14 mV for the
buffer inputs, 0.26 mV for the decision diodes and 0.19 mV for the diode
loads. Summed with the device-pair coefficients divided by the root of 2
for one device, it gave 2.2 mV, and with the same coefficients taken for
one device 3.1 mV, against 3.0 mV from sign-off's samples on that netlist.
The cause was not found, and the model keeps the device-pair coefficients.

In pytest (tests/test_sizing_bench.py) the model's noise at 0.30 V on tt,
0.80 V on ff_hot and 0.55 V and 0.80 V on ss_cold and its current at 0.80 V
on ff_hot are held within 20 % of fresh runs of the same benches. Its delay
and each part of its split (recovery, decision and output chain) at the
rise at 0.55 V on tt, where no start collapses the tail, and its input
capacitance against the trip states on ss_cold (the model evaluates the
balanced state, and those lie within 2 % of the largest figure of all
corners) are held within 25 %. Its offset at 0.30 V on tt is held within 25
% of the scan deck's 40 draws with seeds 1 to 40 (section 5, sigma divided
by N), VBC and VBH within 15 mV of an op run of the bias cell at every
corner, and its systematic offset at 0.80 V within 30 % of a fresh offset
run on tt. The same case on ff_hot (0.027 mV against 0.013 mV) is a listed
miss. The fitted gate current is held within 10 % of a fresh op run of the
0.15/16 device at every corner. The tail solve agrees with a pair-and-tail
run within 5 % in side current and 0.02 in tail ratio, except at ff_hot
with the 3.2 uA and 3.3 uA tails (0.864 and 0.862 against 0.891), two
listed misses. There the tail runs with 0.17 V across it, between the
output table's drain points of 0.1 V and 0.2 V, and the interpolation reads
its current 4 % to 6 % low.

8 Design attempts
=================

8.1 Noise and current
---------------------

The noise and current rows were first reached in the steps given in the
table below, on the earlier circuit with a long inverter ahead of the output
inverter. Each line is the worst noise and worst current over the three
corners, every level and both output states, from the noise and supply
benches on the schematic at that step, run on 2026-12-22 with ``signoff
sim`` and with a working copy of the scan on netlists edited for the step.
Those edited netlists were not kept. Step 12 was the scan of the repository
at the time, whose grid has since changed (section 8.2). Steps 1 to 9 used
the supply bench of the time, which stood 5 mV off balance.

==== ================================================== ========= =========
Step Circuit                                            Noise     Current
                                                        (uV)      (uA)
==== ================================================== ========= =========
1    plan topology, complementary self-biased buffer    none      none
     with floors, VBL from a replica of the pair at VRB
2    buffer from a VBN-biased NMOS amplifier, VBL       435       4.81
     replica diode 2/1, tail 3.1 uA
3    step 2 with a weaker VBL diode (1/2)               194       5.65
4    step 2 with VBL left unlimited (0.5/4)             164       5.81
5    step 2 with b = 6/7 and decision devices 2 um long 387       4.79
6    step 2 with the self-biased NMOS buffer            379       5.24
7    cross-coupled loads, alpha = 0.75, VBL diode 3/1   147       4.94
     fed by the replica
8    VBL diode 6/1 fed by a tail copy, tail 3.3 uA,     138       4.63
     loads 1.5/1.5, bleed 2/6, smaller buffer
9    scan of alpha, tail current and VBL diode          140       4.50
10   supply taken 250 uV past the trip point (W2 of     140       15.2
     the design review)
11   long inverter ahead of the output inverter         149       4.68
12   scan of tail current, VBL diode and long           146       4.71
     inverter (below)
==== ================================================== ========= =========

At step 2 the mirrors at 0.55 V and 0.80 V on ss_cold were held out of
saturation at balance, because VBL followed the replica's current at 0.3 V,
which on ss_cold is only 0.38 of the current at 0.8 V. The mirror's small
signal gain fell to about 0.2 and the decision stage and buffer dominated
the noise. Step 1 gave no figures, because its output took the wrong state
at ff_hot. The decision nodes sit at two NMOS gate-source voltages, about
0.2 V at ff_hot, where the complementary buffer's NMOS inputs could not sink
the PMOS floor. Without floors it still could not bring OUT low (0.26 V,
with 25 uA through the inverter). The cross-coupled loads of step 7 lower
the diode's DC share and raise its signal share, so the stages after the
preamplifier add little noise. The limit still acts at balance at 0.55 V
and 0.80 V on ss_cold (case W4 of the design review), where the noise
holds.

The scan of step 9 ran the noise and supply benches on the schematic at
every corner for alpha (0.5, 0.75), tail current (3.1 uA to 3.4 uA) and
VBL diode width (5 um to 7 um). With alpha = 0.5 the worst noise was
149 uV to 177 uV at 0.80 V on ss_cold, so alpha stays at 0.75. The supply
bench then stood 5 mV off balance, and the design review showed that the
output inverter conducts through both devices near the trip point (step 10,
worst at 0.80 V on ff_hot). The long inverter of step 11 (NMOS 0.15/8,
PMOS 0.6/8) removed that current, but its gate loads the buffer output and
raised the noise at ff_hot by about 9 uV. A PMOS of 0.15/4 loads it less.

The scan of step 12 (``make scan`` with the grid of the time, 2026-12-22)
runs both benches at every corner for each combination of tail current (3.2
uA to 3.4 uA), VBL diode width (6 um, 7 um) and the long inverter's PMOS
length (2 um, 4 um), and takes the least worst noise among the candidates
whose worst current stays within the sizing budget of 4.75 uA. The plan's
budget of 4.6 uA was raised by 0.15 uA after the long inverter was added,
because no candidate within it kept 2 % of noise margin. The scan's lines
for a PMOS length of 4 um are given in the table below, noise in uV and
current in uA. It chose 3.3 uA, 6 um and 4 um. A PMOS length of 2 um lowers
the noise by 1.2 uV to 1.8 uV for 0.12 uA to 0.13 uA more current.

========= ======== ======== ======== ========
Tail      Noise,   Current, Noise,   Current,
(uA)      6 um     6 um     7 um     7 um
========= ======== ======== ======== ========
3.2       147.6    4.58     150.4    4.58
3.3       145.6    4.71     148.5    4.70
3.4       143.8    4.83     146.6    4.83
========= ======== ======== ======== ========

The table shows the binding pair of the plan. Each 0.1 uA of tail current
buys about 2 uV of noise at ff_hot for about 0.12 uA of current. A wider
VBL diode costs about 3 uV and saves almost no current, because the state
near the trip point now binds.


8.2 Delay, offset and input capacitance
---------------------------------------

With the delay, offset and input capacitance benches in place, the earlier
circuit (step 12) took 130 ns to 660 ns, because the buffer's output drove
the long inverter's gates of about 1.8 um2 on 0.1 uA to 0.3 uA, and the
preamplifier output, loaded by diode, mirror and cross-coupled gates of
1.5/1.5, settled slowly. The circuit was revised in the steps given in the
table below. Each line is the worst noise, current and delay over the three
corners and levels. Steps 13 to 15 were run on 2026-12-22 with a working
delay deck (trip points bisected, the same three starts) and the noise and
supply benches on netlists edited for the step, which were not kept. Steps
16 and 17 are ``signoff sim`` runs of the benches of sections 4 to 6, and
step 17 is the circuit of this datasheet.

==== ================================================ ===== ======= ======
Step Circuit                                          Noise Current Delay
                                                      (uV)  (uA)    (ns)
==== ================================================ ===== ======= ======
13   buffer with a floor from VBN driving the output  130   17.7    213
     inverter, loads 0.75/0.75, source diode 2/2
14   PMOS gain stage between buffer and inverter      137   5.15    285
15   smaller buffer and stage devices, tail 3.1 uA,   138   4.61    221
     stage load 0.6/8, self-biased tail 0.15/16
16   B/A = 0.5 with A of 1.8 um2 (latch margin, W6)   139   4.60    214
17   buffer inputs 1/1 and loads 1/1 (offset)         139   4.63    265
==== ================================================ ===== ======= ======

The gain stage of step 14 removes the through current of step 13, which
drew 17.7 uA at ff_hot because the buffer alone left the inverter's input
near mid-supply 250 uV past the trip point. Step 16 printed an offset sigma
of 3.02 mV at 0.80 V on ss_cold against 3 mV. The sensitivity run of
section 7 showed the buffer inputs (0.5/0.5), the diode and cross-coupled
loads (0.75/0.75) and the decision devices as the parts besides the pair,
and step 17 took the buffer inputs and loads to 1/1, which brought the
sigma to 2.65 mV for about 15 % more delay.

The attempts on the delay and input capacitance rows around steps 15 to 17
are given in the table below. None was kept, and each was run with the
working decks named above on 2026-12-22.

===================================== ========================================
Attempt                               Result
===================================== ========================================
clamp PMOS 1/0.5 between the          Recovery at 0.30 V on tt fell from 85 ns
preamplifier outputs, gate at an      to 13 ns, but the clamp conducts at
ideal source 0.30 V or 0.40 V below   balance on ff_hot, where the load VSG is
the balanced output level             only 0.29 V (finding V2). The decision
                                      time rose from 40 ns to 73 ns and the
                                      noise at ff_hot to 230 uV and 608 uV.
b = 2/3, and with alpha = 0.6         Noise 146 uV and 154 uV, worst delay
                                      220 ns and 180 ns.
input pair 5/0.5 and 5/1              Input capacitance at most 53 fF and
                                      66 fF, but noise at 0.30 V on ss_cold
                                      237 uV and 188 uV.
neutralizing NMOS 5/0.13 from each    Input capacitance at the trip point
input to the other side's output      32 fF to 56 fF, with the pixel 10 mV
                                      above the ramp still 48 fF to 110 fF,
                                      and 10 % more delay.
VBL diode 4/1 (mirrors out of triode  Offset sigma about the same as step 17
on ss_cold, W4)                       (2.67 mV predicted), current 4.86 uA.
decision devices A 0.6/0.5,           Worst delay 246 ns, latch margin below
B 0.36/0.5                            2 sigma.
===================================== ========================================

The delay at 0.30 V is set by the current there. On ss_cold the tail node
sits at about 25 mV at 0.30 V and the side current falls to 0.62 uA, of
which the diode carries 0.09 uA, and both the idle output's recovery and
the decision nodes' swing run on that current. A clamp that would shorten
the recovery has no headroom at ff_hot, less bleed or alpha costs the noise
row, and a wider pair or a lower VGS costs the input capacitance row, which
itself needs the idle output held at low impedance. Within the 5 uA row no
sizing tried here brought the delay below 101 ns at any level or corner.

The grid of ``make scan`` now holds the tail current (3.1 uA to 3.3 uA),
the buffer floor width (0.6 um, 0.9 um) and the gain-stage load width
(0.3 um, 0.6 um). It was not rerun for the revision of section 8.3.

8.3 Cascoded, held preamplifier
-------------------------------

The revision of section 4.7 of the plan added the NMOS cascodes, the hold
devices and the VBC and VBH replicas. Unless a line says otherwise, the
runs of this section were made on 2026-12-22 by a working script, not
kept, that assembled the benches of this datasheet (or a DC sweep of VBC
with the saturation test of section 6.3) with the corner header and the
netlists of the sizes of the step. The first cut took the plan's 8/0.5
loads as two 8/0.5 fingers, with tail 3.1 uA, the cascodes at 4/0.5 and the
holds straight into the other pair drain. Its input capacitance was 32 fF
to 34 fF, but its noise reached 173.9 uV at 0.30 V on ff_hot and its delay
175 ns to 362 ns. Its first VBH replica fed the hold copy through a narrow
cascode into the replica's pair drain, and at ss_cold VBH settled on that
drain, one hold VSG was not available above it, and the hold carried
nothing. The replica now sinks the hold copy's current through a narrow
pair finger (section 1).

The loads were then varied with the rest of the first cut (holds straight
into the other pair drain, tail 3.1 uA). The results are given in the table
below: the width of the VBC window at 0.80 V on ss_cold, steered and
balanced, in mV (closed where no VBC saturates both devices), and the
worst noise at ff_hot and at ss_cold, in uV.

================================ ======== ======== ========= =========
Loads                            Steered  Balanced Noise     Noise
                                 window   window   ff_hot    ss_cold
================================ ======== ======== ========= =========
1/1 (the earlier circuit's)      closed   closed   139.2     136.2
1.5/0.5                          closed   closed   144.3     136.9
2/0.5                            closed   closed   146.1     137.5
2/1                              closed   closed   144.3     139.2
4/0.5                            0        15       152.3     140.2
6/0.35                           20       30       158.9     141.9
8/0.5                            25       40       162.1     146.8
8/0.5, tail 3.3 uA               25       35       157.5     144.4
8/0.5, alpha = 0.5               25       35       166.7     145.5
two 8/0.25 fingers, alpha = 0.5  45       50       185.8     152.4
================================ ======== ======== ========= =========

Every load that opens the window at 0.80 V on ss_cold breaks the noise row
at ff_hot. A noise run at 0.30 V on ff_hot showed why: from 100 kHz to
5 MHz the input noise density was flat at 38.9 nV/rtHz with 1/1 loads and
44.2 nV/rtHz with 8/0.5 loads, and the per-device summary put the rise in
the loads, cross-coupled loads and mirrors. The load's VSG falls only as
the load goes deeper into weak inversion, where the kit's PMOS has more
drain noise for its current, so headroom and noise trade one for the other
in the load itself. The 2/0.5 loads were kept, and finding T5 stays open.

The input capacitance then decided VBC at ss_cold. A cin run at ss_cold with
VBC as an ideal source gave the largest figures in the table below, in fF.

======== ======= ======= ======= ===============
Loads    0.86 V  0.90 V  0.94 V  replica, 0.976 V
======== ======= ======= ======= ===============
1/1      55.9    43.0    45.3    50.3
1.5/0.5  56.1    45.6    36.9    37.9
2/0.5    55.4    44.7    36.6    35.8
======== ======= ======= ======= ===============

With 1/1 loads no VBC meets the row. With 2/0.5 loads the replica's VBC,
which keeps the pair saturated and lets the cascodes leave saturation at
ss_cold, meets it, and a VBC low enough to saturate the cascodes does not.

The VBC replica's shift was set in three runs of the bias cell with the
two-finger 8/0.5 loads. An rppd of 120 um with a cascode diode of 2/0.5 gave
VBC of 0.969 V, 0.960 V and 0.971 V at tt, ss_cold and ff_hot, 4 mV, 5 mV
and -9 mV above the pair's low end at 0.80 V steered. The resistor's part
falls from ss_cold to ff_hot while the pair's saturation voltage rises, so a
narrower cascode diode (0.5/0.5) was taken for a part that grows with
temperature. With 90 um VBC was 1.022 V, 0.999 V and 1.028 V, and with the
55 um in use it is 0.989 V, 0.976 V and 0.994 V (section 6.3 gives the
margins of the circuit in use).

The steps to the circuit of this datasheet are given in the table below,
each the worst over the three corners and levels of the benches of
sections 4 to 6. Steps 19 and 20 are runs of the working script. Step 21
is the ``signoff sim`` run of 18:50 UTC on the netlists of commit 0c86349,
step 22 the same run at 19:12 UTC on commit 0134033, and step 23 the run of
section 4 on commit d682557.

==== ============================================= ===== ======= ====== =====
Step Circuit                                       Noise Current Delay  Cin
                                                   (uV)  (uA)    (ns)   (fF)
==== ============================================= ===== ======= ====== =====
18   first cut, two 8/0.5 load fingers             173.9 4.86    362    33.5
19   1/1 loads, VBH from the pair-finger replica   139.2 4.55    198    50.3
20   2/0.5 loads, tail 3.1 uA                      146.1 4.59    206    36.2
21   2/0.5 loads, tail 3.2 uA                      144.4 4.73    203    36.5
22   hold cascode of 2/0.5                         144.4 4.73    222    36.4
23   bias-line bypass (this datasheet)             145.4 4.71    210    35.9
==== ============================================= ===== ======= ====== =====

Step 21 printed no offset at 0.30 V on ss_cold, nominal or in 34 of 40
samples. Its coarse sweep crossed twice: with the ramp more than about
53 mV below the pixel, the starved tail carried 0.83 uA, the idle side's
hold took its whole bleed (0.47 uA) out of the conducting input device,
and the conducting side's cascode was left with less than its own bleed.
Its output then rose above the idle one and OUT went low with the pixel
above the ramp. The hold cascode of step 22 caps the hold at a share of
the conducting side. With a 1 um hold cascode (a fifth) the worst delay was
257.1 ns, with its recovery at 0.30 V on ss_cold 128.8 ns, and with 2 um (a
third) 222.5 ns and 85.3 ns, against 203.1 ns and 31.8 ns with no cap. Both
found one clean trip in the nominal run and in 12 mismatch samples at
ss_cold, and 2 um was kept.

The flat image of case D1 was run with benches/review/flat_image.sp, which
feeds 64 comparators written out from one bias cell at 0.30 V on ss_cold
and steps every ramp input from the 0.5 V start of the delay bench, and
flat_image_single.sp, the same run with one column (``make review``). On
the circuit of step 21 without bypass, 64 columns took 392.0 ns against
203.1 ns for one, and 20 ns after the step VBC had moved by +43.3 mV, VBN
by -20.7 mV, VBL by -19.5 mV and VBH by +11.0 mV. Low-impedance outputs
were not tried: the bias cell's output resistances on ss_cold are 23.9 kohm
(VBN), 68 kohm (VBP), 17.5 kohm (VBL), 71.8 kohm (VBC) and 2.0 Mohm (VBH),
VBN takes about 1.2 pC at each step, and settling that within 40 ns needs
about 250 ohm, or about 100 times the reference current. Bypass of kit MOS
fingers was sized in 15 variants of 6,800 um2 to 31,400 um2 on that circuit
(a working script, not kept). NMOS fingers to VSS and PMOS fingers to VDD on
VBC, and PMOS fingers to VDD on VBN, leaked enough gate current at ff_hot to
move their lines by 45 mV to 81 mV, so VBC takes PMOS fingers in a well at
VSS and VBN NMOS fingers. Without bypass on VBP the flat image still moved
VBP by -14.8 mV at tt and -24.6 mV at ff_hot. The bypass kept (section 3,
35,600 um2) gave 210.7 ns against 193.3 ns at ss_cold (+9.0 %), 118.4 ns
against 111.1 ns at tt and 133.2 ns against 128.3 ns at ff_hot on that
circuit, with every line within 5 mV of its value 20 ns after the step.
With the bypass the gate leakage moves VBP by +7.0 mV and VBH by about
-2.5 mV at ff_hot and VBH by +2.3 mV at ss_cold. On the circuit of this
datasheet (``make review`` on commit d682557, 2026-12-22) the flat image
gives the figures in the table below, in mV, at ss_cold: the largest
deviation of each line after the step and its move 20 ns after the step.
The delay is 234.6 ns with 64 columns against 210.4 ns with one (+11.5 %).

==== ===== ========== =========== ===========
Line Value Kick, 64   Move at     Move at
     (V)   columns    40 ns, 64   40 ns, one
==== ===== ========== =========== ===========
VBN  0.339 4.26       -4.23       -0.08
VBP  0.511 1.67       +0.18       +0.00
VBL  0.559 3.17       -3.06       -0.05
VBC  0.978 4.61       +2.08       +0.04
VBH  0.292 13.09      +2.49       +0.05
==== ===== ========== =========== ===========

The flat image thus adds 24.2 ns (11.5 %) to the worst delay case, which
already misses its row. No row that the single column meets is broken by
it, and the tt and ff_hot runs were not repeated on this circuit.

9 Open items
============

- The layout of the comparator and bias cell, and every row after
  extraction. Each row stands in signoff/pending.
- The six delay rows, 86.7 ns to 222.5 ns against 80 ns (section 6.1). They
  stand in signoff/pending with their figures and split. The output chain
  (28.7 ns to 53.9 ns) and the decision stage at 0.30 V are the next
  revision, and whether a row goes through the specification's
  out-of-reach procedure is decided there.
- Finding T5: at ss_cold the cascode window is closed in every steered
  state and at balance at 0.80 V, and the cascodes leave saturation by up
  to 78 mV (section 6.3). Loads wide enough to open it break the noise row
  at ff_hot (section 8.3).
- Finding F2 of the review of this revision: the idle output rises
  190 mV to 280 mV above balance, because the idle side's cross-coupled
  load feeds it and the hold cascode caps the hold, and the recovery is
  85.3 ns at 0.30 V on ss_cold against the plan's budget of 30 ns.
- Finding F3: at the crossings fs, 85 C, 1.08 V (43.3 fF), fs, -40 C, 1.08 V
  (40.1 fF) and ss, 85 C, 1.08 V (40.3 fF) the input capacitance passes
  40 fF in the reviewer's runs. Finding F6: 5.05 uA at ff, -40 C, 1.32 V.
  Both stand under the crossings row of signoff/pending.
- Case D1, a flat image: with the bypass, 64 columns take 234.6 ns
  against 210.4 ns for one at 0.30 V on ss_cold (+11.5 %), and every line
  is within 4.3 mV 20 ns after the step (section 8.3). The bypass is
  35,600 um2 of MOS gate. The front-end tile's MRSS bench, with its
  flat-image inputs, is the check on the tile.
- The bias cell draws 13.96 uA at tt and 14.81 uA at ff_hot with IREF,
  against the plan's 13 uA (finding F7). The VBC replica runs on a whole
  tail copy.
- The stretch row offset_spread misses on tt (0.40 mV) and ss_cold
  (1.06 mV) and meets it on ff_hot (0.20 mV).
- The sizing model reads the offset sigma 14 % to 23 % below sign-off's
  samples, the recovery at 0.30 V on ss_cold 53 % high and the output chain
  on ss_cold at 0.55 V and 0.80 V 40 % high (section 7).
- An xschem view of the comparator and bias cell. The SPICE netlists are
  the schematic views for now, and the CACE datasheet (cace/README.md)
  reads them. CACE was not rerun on this revision.
- The mirror output device runs 14 mV to 56 mV below its saturation
  voltage at balance (finding F5), and the sizing model's headroom check
  still flags the bleed at ff_hot. No row fails on either.
