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
sits on the mirror's diode node. A long-channel inverter follows it, so
that the output inverter, which drives the 20 fF load, has its input at a
rail 250 uV past the trip point and draws no through current there. OUT is
high while INP is above INM.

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
VBN  input     tail gate, from the bias cell
VBP  input     bleed gate, from the bias cell
VBL  input     cascode gate, from the bias cell
VDD  supply    1.2 V (1.08 V to 1.32 V)
VSS  supply    ground
==== ========= ==============================================================

The ports of the bias cell are given in the table below.

==== ========= ==============================================================
Port Direction Function
==== ========= ==============================================================
IREF input     reference current, 3.3 uA into the cell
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
tail                      nmos  10     8      3.3 uA at its reference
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
long inverter, NMOS       nmos  0.15   8
long inverter, PMOS       pmos  0.15   4
output inverter           both  0.5    0.13
reference and tail copies nmos  10     8      bias cell, current_mirror
VBP diode                 pmos  5      6      bias cell, five 1 um fingers
VBL diode                 pmos  6      1      bias cell, fed by a tail copy
VBN filter                rppd  0.5    10     bias cell, about 5.2 kohm
========================= ===== ====== ====== ===============================

The tail current, the VBL diode and the long inverter's PMOS length were
chosen by the schematic scan of section 6, the decision ratio by the sizing
model (``make sizing``), and the remaining sizes by the attempts of
section 6.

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
tt       122.9  120.8  124.5  25.5 uV (17 %)
ss_cold  142.1  119.4  126.9  7.9 uV (5.3 %)
ff_hot   145.1  143.1  145.6  4.4 uV (2.9 %)
======== ====== ====== ====== ==================

The supply bench bisects the trip point at each level (pixel at the level,
24 steps between -4 mV and +4 mV of input difference) and sets the output
low and high 250 uV each side of it. It then sets each state again with the
ramp at the far end of the range (0.8 V for output low, 0.3 V for output
high; where the level is that end, the pixel takes the other end). The
comparator current in each state is given in the table below, in uA. Each
row figure is the larger of the two.

======== ===== ======== ======== ========= ========= ============
Corner   Level 250 uV   250 uV   Far end   Far end   Row figures
               low      high     low       high      low / high
======== ===== ======== ======== ========= ========= ============
tt       0.30  3.41     3.41     4.26      4.48      4.26 / 4.48
tt       0.55  4.29     4.29     4.26      4.26      4.29 / 4.29
tt       0.80  4.60     4.61     4.26      4.48      4.60 / 4.61
ss_cold  0.30  1.58     1.59     4.08      4.17      4.08 / 4.17
ss_cold  0.55  4.16     4.16     4.08      3.92      4.16 / 4.16
ss_cold  0.80  4.45     4.46     4.08      4.17      4.45 / 4.46
ff_hot   0.30  3.99     3.97     4.44      4.64      4.44 / 4.64
ff_hot   0.55  4.40     4.38     4.44      4.45      4.44 / 4.45
ff_hot   0.80  4.71     4.69     4.44      4.64      4.71 / 4.69
======== ===== ======== ======== ========= ========= ============

The worst current is 4.71 uA at 0.80 V on ff_hot, 250 uV past the trip
point with the output low, 0.29 uA (5.8 %) inside the limit of 5 uA. At
0.80 V on every corner, and at 0.55 V on tt and ss_cold, the state near the
trip point draws the most, because the bled fraction is smallest there and
the long inverter still conducts a little. The
current averaged over a staircase ramp from 0.3 V to 0.8 V in 64 steps at
10 MHz, with the pixel at 0.55 V (current_ramp), is 4.17 uA at tt, 3.93 uA
at ss_cold and 4.36 uA at ff_hot.

The trip points that the supply bench found, the input difference at which
OUT crosses half the supply, are given in the table below, in mV. They are
the systematic offset of the nominal schematic, against a row of
+/-0.5 mV that has no bench yet.

======== ======= ======= =======
Corner   0.30 V  0.55 V  0.80 V
======== ======= ======= =======
tt       -0.093  -0.161  -0.223
ss_cold  -0.031  -0.161  -0.201
ff_hot   -0.324  -0.380  -0.482
======== ======= ======= =======

The bias cell current, printed by the same supply runs, is given in the
table below. It includes IREF and is shared by 64 columns.

======== ========= ===============
Corner   Bias cell Share of column
======== ========= ===============
tt       9.71 uA   0.152 uA
ss_cold  8.02 uA   0.125 uA
ff_hot   10.31 uA  0.161 uA
======== ========= ===============

The preamplifier currents at balance were printed by
``python3 -m miramp.sizing.scan --bench tail`` (benches/tail.sp) on the
same netlists. They are given in the table below, in uA. The tail ratio is
I(0.3 V) / I(0.8 V), held at 0.85 or more at ff_hot for finding V1. The
diode at 0.30 V on ss_cold carries 0.088 uA, positive and 0.14 of the side
current, near (1 - b) / (1 + alpha) with the replica's b of 0.75 (finding
S3).

======== ======== ======== ========== ========= =========
Corner   Side at  Side at  Tail ratio Bleed at  Diode at
         0.30 V   0.80 V              0.30 V    0.30 V
======== ======== ======== ========== ========= =========
tt       1.395    1.760    0.793      1.086     0.174
ss_cold  0.637    1.701    0.374      0.481     0.088
ff_hot   1.611    1.804    0.893      1.256     0.199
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
tt       0.30  105.3        -14 %        4.47      0 %
tt       0.55  102.2        -15 %        4.50      +5 %
tt       0.80  101.3        -19 %        4.51      -2 %
ss_cold  0.30  115.2        -19 %        4.27      +2 %
ss_cold  0.55  95.2         -20 %        4.27      +3 %
ss_cold  0.80  95.8         -25 %        4.43      -1 %
ff_hot   0.30  117.5        -19 %        4.47      -4 %
ff_hot   0.55  116.8        -18 %        4.53      +2 %
ff_hot   0.80  117.8        -19 %        4.54      -4 %
======== ===== ============ ============ ========= =========

The model reads the current within 5 % and the noise 14 % to 25 % low. It
leaves out the long inverter, whose gate loads the buffer output and added
about 6 uV at ff_hot in simulation, and the excess channel noise of the
mirror in triode is only estimated. An earlier form of the model, with the
mirror gain taken as the ratio of DC currents, no buffer noise and the pair
looked up at its whole width, read 136 uV where the simulation gave 435 uV
(ss_cold, 0.80 V, the circuit of step 2 in section 6). It was corrected
(finger lookup, small-signal mirror gain and cascode division, buffer
noise, the cross-coupled gain with the pair's output conductance) and
rerun. Because the noise is still read low, the preamplifier currents, the
VBL diode and the output stage are chosen by simulation (section 6), and
the model chooses only the decision ratio. In pytest the model's noise at
0.30 V on tt and 0.80 V on ff_hot and its current at 0.80 V on ff_hot are
held within 20 % of fresh runs of the same benches
(tests/test_sizing_bench.py). The noise at 0.55 V and 0.80 V on ss_cold,
20 % and 25 % low, stays in the tests as two listed misses. The table noise
agrees within 10 % with a resistor-loaded bench (tests/test_sweep.py), and
the tail solve agrees with a pair-and-tail run within 5 % in side current
and 0.02 in tail ratio, except at ff_hot, where the model gives 0.870
against 0.892, a third listed miss.

6 Design attempts
=================

The rows of section 4 were reached in the steps given in the table below.
Each line is the worst noise and worst current over the three corners,
every level and both output states, from the noise and supply benches on
the schematic at that step, run on 2026-12-22 with ``signoff sim`` and with
a working copy of the scan on netlists edited for the step. Those edited
netlists were not kept, so only step 12 can be rerun from the repository
(``make scan``). Steps 1 to 9 used the supply bench of the time, which
stood 5 mV off balance.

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

The scan of step 12 (``make scan``, ``python3 -m miramp.sizing.scan``,
2026-12-22) runs both benches at every corner for each combination of tail
current (3.2 uA to 3.4 uA), VBL diode width (6 um, 7 um) and the long
inverter's PMOS length (2 um, 4 um), and takes the least worst noise among
the candidates whose worst current stays within the sizing budget of
4.75 uA. The plan's budget of 4.6 uA was raised by 0.15 uA after the long
inverter was added, because no candidate within it kept 2 % of noise
margin. The scan's lines for a PMOS length of 4 um are given in the table
below, noise in uV and current in uA. It chose 3.3 uA, 6 um and 4 um. A
PMOS length of 2 um lowers the noise by 1.2 uV to 1.8 uV for 0.12 uA to
0.13 uA more current.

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

7 Predicted figures of the other rows
=====================================

The offset, hysteresis, delay and input capacitance rows have no bench yet.
The sizing model predicts them as given in the table below, from
``python3 -m miramp.sizing.comparator`` on 2026-12-22. These are
predictions, not simulations, and the design review's runs of the revision
(doc/design_review.rst, section 5) show that three of them read far too
well.

================ ====== ======= ====== ======== ============================
Row              tt     ss_cold ff_hot Limit    Design review run
================ ====== ======= ====== ======== ============================
offset_sigma_080 1.12   1.28    1.11   3 mV     2.15 mV at ss_cold (40 runs)
offset_spread    0.17   0.57    0.21   0.25 mV  not run
delay at 0.30 V  55.2   137.3   41.5   80 ns    206 ns to 342 ns (W1)
delay at 0.80 V  43.8   52.8    38.7   80 ns    at least 130 ns (W1)
input_cap        22.9   23.9    23.5   40 fF    53 fF to 101 fF per LSB (W3)
================ ====== ======= ====== ======== ============================

The model takes the input capacitance as the gate capacitance of one input
device, without the gate-drain capacitance that the preamplifier gain
multiplies, and its delay leaves out the slow buffer and the preamplifier
pole that the cross-coupled loads lower. Its offset uses the plan's
coefficients at every corner.

8 Open items
============

- The layout of the comparator and bias cell, and every row after
  extraction. Each row stands in signoff/pending.
- The offset, delay and input capacitance benches, and the fault with a
  half-width input device.
- The delay (W1), the input capacitance (W3), the kick on VBP in a flat
  image (W5) and the latch margin of the decision stage (W6) found by the
  design review. Each is shown with its failing case in
  doc/design_review.rst, and any change for them reruns the noise and
  supply rows of section 4, whose noise margin is 2.9 % at ff_hot.
- The systematic offset at 0.80 V on ff_hot, -0.48 mV on the schematic
  against +/-0.5 mV.
- An xschem view of the comparator and bias cell. The SPICE netlists are
  the schematic views for now.
- The sizing model's headroom check flags the bleed at ff_hot (2 / (gm/ID)
  of 0.327 V against a load gate-source voltage of 0.282 V at 0.30 V). The
  design review measured 0.29 V across it at the trip point and found that
  enough. No bench prints the headroom.
