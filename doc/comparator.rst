.. ===========================================================================
.. comparator.rst    Datasheet of the column comparator
.. ===========================================================================

==========================
Column comparator
==========================

1 Design
========

The comparator has three stages. The preamplifier is one NMOS pair with a
long NMOS tail from VBN. Each pair output carries a diode-connected PMOS
load, a cross-coupled PMOS of alpha = 0.75 of the load (gate on the other
output) and a PMOS bleed source from VBP. The bleed carries b = 0.8 of the
side current at 0.3 V, set by a replica of the pair and tail in the bias
cell with its gates at VRB. At balance the diode carries
(I - b I(0.3 V)) / (1 + alpha) of the side current I, while a differential
signal current reaches it amplified by up to 1 / (1 - alpha). PMOS mirrors
(k = 1) copy the diode currents through PMOS cascodes at VBL into the
decision stage, a diode NMOS (beta A) and a cross-coupled NMOS (beta B) on
each node over a common-source diode that lifts the nodes. The output buffer
is a self-biased NMOS-input amplifier into a PMOS mirror, whose tail gate
sits on the mirror's diode node, followed by an inverter that drives the
20 fF load. OUT is high while INP is above INM.

VBL is the gate of a PMOS diode in the bias cell fed by a copy of the tail
reference. When the pair is fully steered, the conducting diode carries the
whole tail less one bleed, and the cascode then holds its mirror out of
saturation, which limits the steered mirror current.

The bias cell is shared by 64 columns. IREF flows into a copy of the column
tail, and VBN reaches the columns through a series rppd. The bleed replica
is a copy of the tail and pair with both gates at VRB, whose drains feed a
PMOS diode of five fingers of the bleed's finger, so that each bleed of two
fingers carries 0.8 of the replica's side current.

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
VBN  input     tail and reference gate, from the bias cell
VBP  input     bleed gate, from the bias cell
VBL  input     cascode gate, from the bias cell
VDD  supply    1.2 V (1.08 V to 1.32 V)
VSS  supply    ground
==== ========= ==============================================================

The ports of the bias cell are given in the table below.

==== ========= ==============================================================
Port Direction Function
==== ========= ==============================================================
IREF input     reference current, 3.2 uA into the cell
VRB  input     ramp bottom, 0.3 V, gate of the bleed replica
VBN  output    tail gate of 64 columns, through a 0.5 um x 10 um rppd
VBP  output    bleed gate of 64 columns
VBL  output    cascode gate of 64 columns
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
diode load, each side     pmos  1.5    1.5    current_mirror input
cross-coupled load        pmos  1.125  1.5    alpha = 0.75
bleed, each side          pmos  2      6      two 1 um fingers, b = 0.8
mirror, each side         pmos  1.5    1.5    k = 1, current_mirror output
cascode, each side        pmos  2      1      gate at VBL
decision diode (A)        nmos  1.5    1      five 0.3 um fingers
cross-coupled (B)         nmos  0.9    1      three 0.3 um fingers, B/A = 0.6
common-source diode       nmos  10     1
buffer inputs             nmos  1      0.5
buffer mirror load        pmos  0.3    8
buffer tail               nmos  0.15   8      gate on the mirror diode
inverter                  both  0.5    0.13
reference and tail copies nmos  10     8      bias cell, current_mirror
VBP diode                 pmos  5      6      bias cell, five 1 um fingers
VBL diode                 pmos  6      1      bias cell, fed by a tail copy
VBN filter                rppd  0.5    10     bias cell, about 5.2 kohm
========================= ===== ====== ====== ===============================

The tail current, alpha and the VBL diode were chosen by the schematic scan
of section 6, the decision ratio by the sizing model (``make sizing``), and
the remaining sizes by the attempts of section 6.

4 Schematic figures
===================

The figures of this section were printed by
``signoff sim signoff/comparator.toml noise --corner CORNER --schematic``
and the same for the supply bench, run on 2026-12-22 on the netlists of
``make views``. The noise bench holds the trip point with a DC-only servo
and integrates the input noise from 1 Hz to 10 MHz. The input noise is given
in the table below, in uV rms, against the limit of 150 uV.

======== ====== ====== ====== ==================
Corner   0.30 V 0.55 V 0.80 V Margin at worst
======== ====== ====== ====== ==================
tt       118.4  115.8  119.3  30.7 uV (20 %)
ss_cold  135.4  113.8  120.7  14.6 uV (9.7 %)
ff_hot   139.8  137.6  140.0  10.0 uV (6.7 %)
======== ====== ====== ====== ==================

The supply bench sets the output low and high at each level, once near
balance (inputs 5 mV each side of the level) and once with the ramp at the
far end of the range (0.8 V for output low, 0.3 V for output high; where the
level is that end, the pixel takes the other end). The comparator current
in each state is given in the table below, in uA. Each row figure is the
larger of the two, which is the far end in every case but output low at
0.80 V on ss_cold.

======== ===== ======== ======== ========= ========= ============
Corner   Level Balance  Balance  Far end   Far end   Row figures
               low      high     low       high      low / high
======== ===== ======== ======== ========= ========= ============
tt       0.30  3.29     3.08     4.35      4.14      4.35 / 4.14
tt       0.55  3.90     3.69     4.35      3.93      4.35 / 3.93
tt       0.80  4.15     3.95     4.35      4.14      4.35 / 4.14
ss_cold  0.30  1.61     1.51     4.05      3.97      4.05 / 3.97
ss_cold  0.55  3.74     3.65     4.05      3.72      4.05 / 3.72
ss_cold  0.80  4.07     3.99     4.05      3.97      4.07 / 3.99
ff_hot   0.30  3.71     3.57     4.50      4.31      4.50 / 4.31
ff_hot   0.55  4.00     3.85     4.50      4.13      4.50 / 4.13
ff_hot   0.80  4.20     4.06     4.50      4.31      4.50 / 4.31
======== ===== ======== ======== ========= ========= ============

The worst current is 4.50 uA at ff_hot, fully steered with the output low,
0.50 uA (10 %) inside the limit of 5 uA. At 0.80 V on ss_cold the balanced
state draws slightly more than the steered one, because the cascode limits
the steered mirror below the balanced diode current there. The current
averaged over a staircase ramp from 0.3 V to 0.8 V in 64 steps at 10 MHz,
with the pixel at 0.55 V (current_ramp), is 4.06 uA at tt, 3.82 uA at
ss_cold and 4.27 uA at ff_hot.

The bias cell current, printed by the same supply runs, is given in the
table below. It includes IREF and is shared by 64 columns.

======== ========= ==============
Corner   Bias cell Share of column
======== ========= ==============
tt       9.45 uA   0.148 uA
ss_cold  7.81 uA   0.122 uA
ff_hot   10.01 uA  0.156 uA
======== ========= ==============

The preamplifier currents at balance were printed by
``python3 -m miramp.sizing.scan --bench tail`` (benches/tail.sp) on the
same netlists. They are given in the table below, in uA. The tail ratio is
I(0.3 V) / I(0.8 V), held at 0.85 or more at ff_hot for finding V1. The
diode at 0.30 V on ss_cold carries 0.087 uA, positive and 0.14 of the side
current, near (1 - b) / (1 + alpha) with the replica's b of 0.76 (finding
S3).

======== ======== ======== ========== ========= =========
Corner   Side at  Side at  Tail ratio Bleed at  Diode at
         0.30 V   0.80 V              0.30 V    0.30 V
======== ======== ======== ========== ========= =========
tt       1.362    1.709    0.797      1.061     0.170
ss_cold  0.628    1.651    0.381      0.475     0.087
ff_hot   1.565    1.753    0.893      1.222     0.193
======== ======== ======== ========== ========= =========

5 Sizing model
==============

The device tables (miramp/sizing/tables/mos.csv and output.csv) are written
by ``make tables`` (``python3 -m miramp.sizing.sweep``) from ngspice sweeps
of sg13_lv_nmos and sg13_lv_pmos at tt (27 C), ss (-40 C) and ff (85 C). They
hold gm/ID, current per um, output conductance, gate capacitance and drain
current noise at 1 kHz and 1 MHz relative to 2qI, at lengths of 0.5 um to
8 um, widths of 1, 4 and 16 um and gate voltages up to 1.2 V, and the drain
current against drain voltage. The width is a table axis because the kit's
current per um of width grows with the width, so devices drawn in fingers
are looked up finger by finger.

The model (``python3 -m miramp.sizing.comparator``) solves the tail node,
the replica bleed, the cross-coupled loads, the mirror current through the
cascode at VBL and the self-biased buffer at each corner and level. Noise is
the drain current noise of the devices at the preamplifier outputs, and of
the mirror, cascode, decision devices and buffer referred through the
mirror's small-signal current gain and the gain of the cross-coupled loads,
which includes the output conductance of the pair near triode. Offset
comes from threshold mismatch with the coefficients of the plan's
40-sample Monte Carlo at tt. Delay is a first-order sum of recovery,
decision and buffer.

The model's noise and current are compared with the figures of section 4 in
the table below. The noise is the model over the simulation, and the
current is the larger of the balanced and steered predictions against the
worst row figure at that level.

======== ===== ============ ============ ========= =========
Corner   Level Noise model  Noise        Current   Current
               (uV)         difference   model     difference
======== ===== ============ ============ ========= =========
tt       0.30  106.4        -10 %        4.35      0 %
tt       0.55  103.3        -11 %        4.38      +1 %
tt       0.80  102.4        -14 %        4.39      +1 %
ss_cold  0.30  116.0        -14 %        4.15      +2 %
ss_cold  0.55  96.0         -16 %        4.15      +2 %
ss_cold  0.80  98.5         -18 %        4.30      +6 %
ff_hot   0.30  118.8        -15 %        4.34      -4 %
ff_hot   0.55  118.5        -14 %        4.40      -2 %
ff_hot   0.80  119.0        -15 %        4.41      -2 %
======== ===== ============ ============ ========= =========

The model reads the noise 10 % to 18 % low and the current within 6 %. An
earlier form of the model, with the mirror gain taken as the ratio of DC
currents, no buffer noise and the pair looked up at its whole width, read
136 uV where the simulation gave 435 uV (ss_cold, 0.80 V, first circuit of
section 6). It was corrected (finger lookup, small-signal mirror gain and
cascode division, buffer noise, the cross-coupled gain with the pair's
output conductance) and rerun. Because the noise is still read low, the
tail current, alpha and the VBL diode are chosen by simulation (section 6),
and the model chooses only the decision ratio. Two parts of the model are
also compared with separate ngspice runs in pytest. The table noise agrees
within 10 % with a resistor-loaded bench (tests/test_sweep.py), and the
tail solve agrees with a pair-and-tail run within 5 % in side current and
0.02 in tail ratio (tests/test_sizing_bench.py), except at ff_hot, where
the model gives 0.870 against 0.892. That case stays in the tests as a
listed miss.

6 Design attempts
=================

The rows of section 4 were reached in the steps given in the table below.
Each line is the worst noise and worst current over the three corners,
every level and both output states, from the noise and supply benches on
the schematic at that step.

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
9    scan of alpha, tail current and VBL diode (below)  140       4.50
==== ================================================== ========= =========

At step 2 the mirrors at 0.55 V and 0.80 V on ss_cold were held out of
saturation at balance, because VBL followed the replica's current at 0.3 V,
which on ss_cold is only 0.38 of the current at 0.8 V. The mirror's small
signal gain fell to about 0.2 and the decision stage and buffer dominated
the noise. Step 1 gave no figures, because its output took the wrong state
at ff_hot. The decision nodes sit at two NMOS gate-source voltages, about
0.2 V at ff_hot, where the complementary buffer's NMOS inputs could not sink
the PMOS floor. Without floors it still could not bring OUT low (0.26 V,
with 25 uA through the inverter). The cross-coupled loads of step 7 lower the diode's DC share and
raise its signal share, so the limit no longer acts at balance and the
stages after the preamplifier add little noise.

The scan of step 9 (``make scan``, ``python3 -m miramp.sizing.scan``,
2026-12-22) runs the noise and supply benches on the schematic at every
corner for each combination of alpha (0.5, 0.75), tail current (3.1 uA to
3.4 uA) and VBL diode width (5 um to 7 um), and takes the least worst noise
among the candidates whose worst current stays within the sizing budget of
4.6 uA. Its lines for alpha = 0.75 are given in the table below, noise in
uV and current in uA, by tail current and VBL diode width. It chose
alpha = 0.75, 3.2 uA and 6 um. With alpha = 0.5 the worst noise is 149 uV
to 177 uV at 0.80 V on ss_cold.

========= ======== ======== ======== ======== ======== ========
Tail      Noise,   Current, Noise,   Current, Noise,   Current,
(uA)      5 um     5 um     6 um     6 um     7 um     7 um
========= ======== ======== ======== ======== ======== ========
3.1       140.9    4.47     142.0    4.38     144.6    4.30
3.2       138.8    4.60     140.0    4.50     142.6    4.42
3.3       136.8    4.73     138.1    4.63     140.8    4.55
3.4       134.9    4.86     136.4    4.75     139.0    4.67
========= ======== ======== ======== ======== ======== ========

The table shows the binding pair of the plan. Each 0.1 uA of tail current
buys about 2 uV of noise at ff_hot for about 0.13 uA of current, and each
1 um of VBL diode width saves about 0.1 uA for 1.2 uV to 2.6 uV.

7 Predicted figures of the other rows
=====================================

The offset, hysteresis, delay and input capacitance rows have no bench yet.
The sizing model predicts them as given in the table below, from
``python3 -m miramp.sizing.comparator`` on 2026-12-22. These are
predictions, not simulations.

================ ====== ======= ====== ======== ==========================
Row              tt     ss_cold ff_hot Limit    Prediction
================ ====== ======= ====== ======== ==========================
offset_sigma_080 1.12   1.30    1.11   3 mV     meets (worst of the three)
offset_spread    0.17   0.61    0.21   0.25 mV  misses at ss_cold (stretch)
delay at 0.30 V  56.4   138.7   42.4   80 ns    misses at ss_cold
delay at 0.80 V  44.7   53.9    39.4   80 ns    meets
input_cap        22.6   23.6    23.2   40 fF    meets
================ ====== ======= ====== ======== ==========================

The delay at 0.30 V on ss_cold is predicted at 138.7 ns, of which 81.3 ns
is the recovery of the ramp-side preamplifier output after a start 0.5 V
away (case S1), on a diode current of 0.074 uA.

8 Open items
============

- The layout of the comparator and bias cell, and every row after
  extraction. Each row stands in signoff/pending.
- The offset, delay and input capacitance benches, and the fault with a
  half-width input device.
- The delay at 0.30 V on ss_cold and the offset_spread stretch row, both
  predicted to miss.
- An xschem view of the comparator and bias cell. The SPICE netlists are
  the schematic views for now.
- The bleed leaves saturation at ff_hot by the model's estimate (its
  saturation voltage, taken as 2 / (gm/ID), of 0.327 V against a load
  gate-source voltage of 0.282 V at 0.30 V). The simulated noise and
  current at ff_hot include this, but no bench prints the headroom.
