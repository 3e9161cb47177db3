.. ===========================================================================
.. comparator.rst    Datasheet of the column comparator
.. ===========================================================================

==========================
Column comparator
==========================

1 Design
========

The comparator has three stages. The preamplifier is one NMOS pair with
diode-connected PMOS loads and a long NMOS tail from VBN. A PMOS bleed source
from VBP in parallel with each diode load carries a fraction b of the side
current at 0.3 V, set by a replica of the pair and tail in the bias cell with
its gates at VRB. PMOS mirrors of ratio k copy the diode currents through PMOS
cascodes at VBL into the decision stage, a diode NMOS (beta A) and a
cross-coupled NMOS (beta B) on each node over a common-source diode that
lifts the nodes for the buffer. The buffer is a self-biased complementary
amplifier with triode tails and a mirror-biased floor current beside each
tail, followed by an inverter that drives the 20 fF load.

VBL comes from a replica of the balanced mirror branch that holds 3 VT across
the mirror at balance at 0.3 V. A larger diode current, at a higher level or
with the pair fully steered, drives the mirror out of saturation, which holds
the mirror current near its balanced value.

The sizes are computed by miramp/sizing/comparator.py from device tables of
the kit and from the budgets of the plan. The schematic and layout of the
comparator are not built yet, so every figure in this datasheet is a
prediction of the sizing code and none is a simulation of the comparator.

2 Sizing method
===============

The device tables (miramp/sizing/tables/mos.csv and output.csv) are written
by ``make tables`` (``python3 -m miramp.sizing.sweep``) from ngspice sweeps of
sg13_lv_nmos and sg13_lv_pmos at tt (27 C), ss (-40 C) and ff (85 C). They
hold gm/ID, current per um, output conductance, gate capacitance and drain
current noise at 1 kHz and 1 MHz relative to 2qI, at lengths of 0.5 um to
8 um and widths of 1, 4 and 16 um. The width is a table axis because the
kit's current per um of width grows with the width. For an NMOS 1 um long at
tt with 0.3 V on the gate, the tables give 0.91 uA/um at 1 um, 1.18 uA/um at
4 um and 1.97 uA/um at 16 um of width. Lookups interpolate in the logarithm
of current and of width.

The choices are made in this order and repeated until they no longer change
(``make sizing``, which runs ``python3 -m miramp.sizing.comparator --choose``):

1. The common-source diode width, the buffer tail length and the floor
   current: the least buffer current at any corner whose slowest buffer and
   inverter delay stays within 15 ns and whose current at ff_hot stays
   within 0.5 uA.
2. The bled fraction b, the mirror ratio k, the tail current and the tail
   length: the least worst-case noise over corners and levels, among the
   points whose worst current stays within 4.6 uA and whose tail holds
   I(0.3 V) / I(0.8 V) of at least 0.85 at ff_hot. The scan keeps b at or
   below 0.8 and k at or below 4, because the recovery after a coarse step
   runs on the diode's share (1 - b) I.
3. The decision ratio beta B / beta A: the largest ratio of up to five
   fingers below the latch limit, which puts a 5 sigma margin on the summed
   threshold mismatch of the four decision devices at every corner and level.

The input pair, the loads, the mirrors, the bleed and the decision devices
keep the areas given in section 3, which hold the offset within the 2.3 mV
budget of the plan at every corner (section 5).

3 Sizes
=======

The chosen sizes are given in the table below. They are the defaults of
``Sizing`` in miramp/sizing/comparator.py, and ``make sizing`` reports that
they are a fixed point of the choices.

====================== ===== ======== ======== ================================
Device                 Type  W (um)   L (um)   Condition
====================== ===== ======== ======== ================================
input pair, each side  nmos  10       1        two 5 um fingers (diff_pair)
tail                   nmos  10       8        3.10 uA at its diode reference
diode load, each side  pmos  2        2
bleed, each side       pmos  2        4        b = 0.80 at 0.3 V
mirror, each side      pmos  2        2        k = 1
cascode, each side     pmos  2        1        gate at VBL
decision diode (A)     nmos  1.5      1        five 0.3 um fingers
cross-coupled (B)      nmos  0.9      1        three 0.3 um fingers, B/A = 0.6
common-source diode    nmos  10       1
buffer inputs (four)   both  0.3      0.5
buffer tails (two)     both  0.3      8        triode, floor 0.15 uA beside each
inverter               both  0.5      0.13
====================== ===== ======== ======== ================================

The floor sources are mirrors of VBN and VBP, and their device sizes are set
with the schematic. The tail length of 8 um gives I(0.3 V) / I(0.8 V) of
0.890 at ff_hot, where 4 um gives 0.852 and 2 um 0.799.

4 Operating points
==================

The figures of sections 3 to 6 were printed by
``python3 -m miramp.sizing.comparator`` on 2026-12-21 from the committed
tables, and ``make sizing`` prints the same after its choices. The currents
predicted at balance and with the ramp at the far end of the range are given
in the table below, in uA. The far end is 0.8 V for the
levels 0.30 V and 0.55 V and 0.3 V for 0.80 V. The bled fraction b falls
with the level because the bleed is set from the side current at 0.3 V.

======== ===== ===== ===== ====== ====== ======== ====== ======== ========
Corner   Level Side  b     Diode  Mirror Steered  Buffer Balanced Steered
                                         mirror          total    total
======== ===== ===== ===== ====== ====== ======== ====== ======== ========
tt       0.30  1.350 0.800 0.270  0.234  0.612    0.386  3.55     4.33
tt       0.55  1.573 0.687 0.493  0.347  0.612    0.415  4.25     4.36
tt       0.80  1.667 0.648 0.587  0.383  0.612    0.421  4.52     4.37
ss_cold  0.30  0.783 0.800 0.157  0.134  0.432    0.218  2.05     3.87
ss_cold  0.55  1.496 0.419 0.869  0.335  0.432    0.166  3.83     3.82
ss_cold  0.80  1.613 0.389 0.986  0.348  0.432    0.164  4.08     3.82
ff_hot   0.30  1.522 0.800 0.304  0.269  0.682    0.224  3.81     4.33
ff_hot   0.55  1.634 0.745 0.416  0.339  0.682    0.277  4.22     4.38
ff_hot   0.80  1.710 0.712 0.492  0.380  0.682    0.302  4.48     4.40
======== ===== ===== ===== ====== ====== ======== ====== ======== ========

On ss_cold the tail keeps only 0.49 of its 0.8 V current at 0.3 V, so the
bleed is a small share of the side current at the higher levels and the
mirror runs well out of saturation there. This lowers the current and
raises the noise factor F (section 5).

5 Predicted figures
===================

The predictions for every locked comparator row, with the limits read from
signoff/comparator.limits.toml, are given in the table below. Noise is in uV rms from 1 Hz to
10 MHz, offset, hysteresis and spread in mV, delay in ns, current in uA and
capacitance in fF.

================ ====== ======= ====== ======== ============== ===========
Row              tt     ss_cold ff_hot Limit    Worst          Prediction
================ ====== ======= ====== ======== ============== ===========
noise_030        119.7  119.6   135.8  150      ff_hot         meets
noise_055        123.4  134.4   136.5  150      ff_hot         meets
noise_080        124.4  136.2   136.9  150      ff_hot         meets
offset_sigma_030 1.16   1.17    1.16   3        ss_cold        meets
offset_sigma_055 1.27   1.65    1.21   3        ss_cold        meets
offset_sigma_080 1.31   1.70    1.24   3        ss_cold        meets
offset_030 to    0      0       0      +/-0.5                  meets
offset_080
hysteresis_030   0      0       0      0.25                    meets
to _080
offset_spread    0.31   0.88    0.17   0.25     ss_cold        misses
                                                               (stretch)
delay_rise_030,  65.9   131.5   48.2   80       ss_cold        misses
delay_fall_030
delay_rise_055,  54.2   63.1    45.4   80       ss_cold        meets
delay_fall_055
delay_rise_080,  51.2   60.5    44.0   80       ss_cold        meets
delay_fall_080
current_030_low  4.33   3.87    4.33   5        tt             meets
and _high
current_055_low  4.36   3.83    4.38   5        ff_hot         meets
and _high
current_080_low  4.52   4.08    4.48   5        tt             meets
and _high
current_ramp     4.52   4.08    4.48   5        tt             meets
input_cap        22.0   22.8    22.7   40       ss_cold        meets
================ ====== ======= ====== ======== ============== ===========

On paper the sizing closes the binding pair. The worst noise is 136.9 uV at
0.80 V on ff_hot and the worst current 4.52 uA at 0.80 V on tt. The delay at
0.30 V on ss_cold misses by 51 ns, of which 92 ns is the recovery of the
ramp-side preamplifier output after a start 0.5 V away (case S1). The
recovery, the decision and the buffer take 92.1 ns, 29.2 ns and 10.2 ns
there.

The noise factor F (white noise of all devices over the pair's 2qI) is 2.2
to 2.8 at tt and ff_hot, and 4.6 to 5.0 at 0.55 V and 0.80 V on ss_cold. The
offset sigma splits at 0.80 V on ss_cold into 1.04 mV from the pair, 0.10 mV
from the bleeds, 0.36 mV from the loads and mirrors and 1.29 mV from the
decision stage.

6 Trade between current and noise
=================================

The trade between the current at 0.8 V (without the buffer) and the noise
at 0.3 V over b and k is given in the table below, with the tail at
3.10 uA and 8 um. Raising b and k together lowers the noise, while the
current grows with k. The chosen point is b = 0.80, k = 1.

==== == ============ ========== ============ ==========
b    k  ff_hot (uA)  ff_hot     ss_cold (uA) ss_cold
                     (uV)                    (uV)
==== == ============ ========== ============ ==========
0.60 1  4.61         152.7      4.18         135.0
0.60 2  5.79         138.2      5.02         121.9
0.70 1  4.40         144.6      4.07         127.6
0.70 2  5.37         133.2      4.79         117.4
0.80 1  4.18         135.8      3.92         119.6
0.80 2  4.91         127.7      4.49         112.3
0.80 3  5.63         124.9      5.02         109.8
0.90 1  3.92         125.8      3.73         110.5
0.90 2  4.40         121.3      4.12         106.5
==== == ============ ========== ============ ==========

The table shows that b = 0.90 with k = 2 would lower the noise at 0.3 V by
about 14 uV for 0.2 uA more current, but b is held at 0.8 for the recovery
(section 2).

7 Model and its checks
======================

The predictions rest on the following model:

- Tail current from the output table at the gate voltage of its diode copy,
  with the pair's gate-source voltage from the table at its source voltage
  (body effect) and its drain 0.4 V below VDD.
- Noise as the drain current noise of the pair, load and bleed at the
  preamplifier output, and of the mirror and decision devices divided by the
  square of the mirror's current gain, referred through the pair's gm and
  integrated from 1 Hz to 10 MHz. The noise of the tail, the cascodes and the
  buffer, and any bandwidth limit below 10 MHz, are left out.
- Offset from threshold mismatch only, with the coefficients of the plan's
  40-sample Monte Carlo at tt (3.3 mV um for NMOS, 2.1 mV um for PMOS) at
  every corner. The systematic offset is zero by symmetry, and the
  hysteresis is zero because beta B / beta A lies below the latch limit.
- Delay as the sum of the recovery of a starved preamplifier output, a first
  order decision from the start to the trip point, and the buffer slew and
  inverter. The starts 10 mV, 62.5 mV and 0.5 V are clipped to the range.
- Current at balance and with the ramp at the far end, both with the
  buffer's balanced current. The settled low and high states are not told
  apart, and current_ramp is bounded by the largest settled figure.
- Input capacitance as the gate capacitance of one input device with its
  source held.

Two parts of the model are compared with separate ngspice runs in pytest.
The table's current noise at 1 MHz of an NMOS at ff_hot (L = 1 um, 0.15 V
and 0.25 V on the gate) agrees within 10 % with a bench that loads the
device with a noiseless resistor (tests/test_sweep.py). The tail solve's side
currents at 0.3 V and 0.8 V agree within 5 % with an ngspice run of the pair
and tail at the chosen sizes at all three corners, and its ratio
I(0.3 V) / I(0.8 V) within 0.02 (tests/test_sizing_bench.py). The ratio
misses at tt with a 2.4 uA tail, where the model gives 0.821 against 0.844.
That case stays in the tests as a listed miss.

The noise, offset, delay and current predictions have not yet been compared
with a simulation of the comparator, which does not exist yet.

8 Open items
============

- The comparator and bias cell schematics, their benches and every locked
  row. The rows stand in signoff/pending.
- The delay at 0.30 V on ss_cold (predicted 131.5 ns). A clamp between the
  preamplifier outputs for the recovery, or a larger diode share, is left to
  the delay bench.
- The offset_spread stretch row (predicted 0.88 mV sigma on ss_cold, from
  the decision stage, whose current changes most over the range).
