.. ===========================================================================
.. design_review.rst  Findings against the front-end plan
.. ===========================================================================

==============================
Design review of the plan
==============================

1 First review
==============

The plan of the front end was worked through at its worst corners before
design work. The findings, their fixes and the rows or runs that cover them
are given in the table below. Row names are those of the locked limits, and
benches are those of signoff/NAME.toml. The ramp generator and front end
have no configuration or bench yet, so their rows stand in signoff/pending
(``rampgen:*`` and ``frontend:*``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With a complementary input, 0.30 V on ss_cold leaves only the PMOS
       pair, so the decision node needs a bias current above 0.75 k uA. At
       k = 1 the column draws 6.1 uA (tt) to 7.0 uA against 5 uA, and at the
       k allowed by the current the node needs 93 ns to 141 ns against 80 ns.
     - high
     - One NMOS pair with a wide weak-inversion tail covers 0.3 V to 0.8 V.
       One set of PMOS mirrors feeds the decision stage, and the current
       budget counts the mirror outputs.
     - comparator rows current_030_low to current_080_high and current_ramp,
       delay_rise_030, delay_fall_030, delay_rise_080 and delay_fall_080 at
       tt, ss_cold and ff_hot
   * - R2
     - The decision stage is driven in current, so its noise is not divided
       by the preamplifier gain. At 0.80 V on ss_cold the input noise was
       143 uV to 260 uV against 150 uV.
     - high
     - Noise factor F = 1 + (1 - b) + fB + (1 - b)(1 + fD) / k in the budget,
       and bleed sources that carry about 60 % of the pair current around the
       diode loads. Noise at ff_hot and current are the binding pair.
     - comparator rows noise_030, noise_055 and noise_080 at every corner.
       The noise bench at the crossing ff, 1.08 V, 85 C has not been run. It
       stands under ``crossings:*`` in signoff/pending
   * - R3
     - Referred through k gm, the decision devices need about 178 um2 each in
       weak inversion for their offset share, 945 fF on a node held at 15 fF.
       At 15 fF the total reaches 3.1 mV at 0.80 V.
     - medium
     - Decision devices of about 1 um2 in strong inversion (about 1.6 mV),
       total budget 2.0 mV to 2.3 mV.
     - comparator rows offset_sigma_030, offset_sigma_055 and
       offset_sigma_080, 40 samples at every corner
   * - R4
     - With beta B / beta A = 0.95, about 12 % of columns latch on ss_cold. A
       column with 2 mV of hysteresis converts V(48) + 1.5 LSB three codes
       low, which one trip search cannot see.
     - high
     - The ratio carries a 5 sigma margin on the summed threshold mismatch,
       or the devices run in moderate to strong inversion. The offset bench
       searches up and down in every sample.
     - comparator rows hysteresis_030, hysteresis_055 and hysteresis_080 in
       each of 40 samples at every corner
   * - R5
     - An NMOS pair at the top of the range and a PMOS pair at the bottom
       give each end its own offset, with a sigma of 1.76 mV for
       vos_080 - vos_030.
     - high
     - The single NMOS pair of R1. The rest comes from tail current and
       drain voltages over the range.
     - stretch row offset_spread (sigma over 40 samples), printed
   * - R6
     - The ramp was judged at the end of each cycle, but a comparator with
       80 ns of delay decides on the level about 20 ns into the cycle. On
       ss_cold the mid-unit levels then arrive 0.29 LSB to 0.55 LSB later
       than the main-node levels.
     - high
     - Levels are sampled 20 ns after each step, and the tap switches are
       sized by position for equal source resistance within 10 % and tau of
       at most 20 ns on 3.0 pF.
     - rampgen rows inl and dnl; frontend mrss inputs 0.5 LSB below a
       junction-8 level and a main-node level of one segment. Until then
       the sizing holds every level at or under 2225 ohm at its worst corner
       (``make sizing-rampgen`` of 2026-12-22, settling 0.050 LSB on
       ss_cold; tests/test_rampgen_sizing.py,
       test_sizes_in_use_meet_every_budget). The equality within 10 % is not
       checked.
   * - R7
     - A column deciding in the last coarse cycle moved to RF(7) inside fine
       cycle 0, and 64 inputs kick RF(7) by 52.8 mV in a flat image, so
       codes 897 and 898 read 896.
     - medium
     - Coarse cycles 0 to 6 compare against V(8) to V(56). Cycle 7 is a
       handover to RF(7), which rests at V(56). No fine decision gives
       f = 127. The conversion stays at 136 cycles.
     - frontend rows cycles and code_error, with the switched load of the
       other 56 columns, V(56) + 1.5 LSB with the group in segment 7,
       inputs 0.1 LSB each side of a coarse level, two conversions back to
       back

2 Second review
===============

A second set of cases was found by reading the plan and the specification.
Cases 3 and 4 were simulated at schematic level with the decks then in
benches/review (``make review``, 2026-12-21). The circuit there is a first
cut (input pair 10 um / 1 um, tail 20 um / 1 um, PMOS loads 4 um / 2 um,
bleed 0.78 uA from one shared VBP), not a sizing of the comparator, which
was not built at the time of this review. The decks in benches/review now
hold the comparator and bias cell instead. The first-cut decks are kept only
in the repository's history (commit 29533bc). Run again from there on
2026-12-22 (``git show 29533bc:benches/review/NAME.sp``, then ``ngspice -b``
beside the kit's .spiceinit), they gave the failing-case figures of S3 and
S4 below. Cases 1 and 2 concern blocks not built yet and were not simulated.
The cases are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - An input at V(32) - 5 LSB sees the ramp 60 mV below it in coarse
       cycle 2. The ramp side then carries less than its bleed, its diode
       turns off, and the node recovers too slowly in cycle 3, so the
       column reads 512 for 507. A delay bench that starts 10 mV from the
       trip point does not see it. Not simulated.
     - high
     - The delay bench also starts from 62.5 mV and from 0.5 V on the far
       side, against the same 80 ns. The frontend mrss bench adds inputs
       5 LSB below and above a coarse level.
     - delay rows, each the longest of the three starts (benches/delay.sp).
       The run of 2026-12-22 (section 4) gives 264.7 ns at 0.30 V on
       ss_cold from the 0.5 V start, 137.4 ns of it the recovery. The rows
       are missed and pending
   * - S2
     - With 63 columns in segment 3 and one in segment 4, RF(3) carries
       3.0 pF (tau 20 ns) and RF(4) about 0.5 pF (tau 3 ns). At 20 ns RF(3)
       lags by exp(-1), 0.37 LSB, and RF(4) by less than 0.01 LSB, so the
       lag does not cancel and INL reaches about 0.52 LSB with the budgeted
       loading and bow. Arithmetic on the plan's figures, not simulated.
     - high
     - Ramp rows with 3.0 pF on one fine bus and wiring load on the others,
       and a source resistance for a lag below 0.05 LSB at 20 ns (tau about
       6.7 ns, about 2.2 kohm).
     - pending row rampgen:spec:inl until the ramp generator exists; the
       sizing's settling of every level within 0.05 LSB at 20 ns, on 3.0 pF
       plus the switches' own drain junctions (up to 4.5 pF), is held by
       tests/test_rampgen_sizing.py, test_sizes_in_use_meet_every_budget
       (``make sizing-rampgen`` of 2026-12-22). No bench has simulated it.
   * - S3
     - At 0.30 V on ss_cold the tail keeps 1.36 uA of 2.6 uA, 0.68 uA a
       side, while each bleed source from the shared VBP is set for
       0.78 uA. The diode loads carry 0.2 pA and the preamplifier outputs
       rise to 0.99 V, so the mirrors and the decision stage get no signal
       current. At 0.55 V and 0.80 V the diodes carry 0.41 uA and 0.73 uA.
       Run on a first cut of the plan's preamplifier, 2026-12-21.
     - high
     - VBP comes from a replica of the pair and tail in the bias cell with
       its gates at VRB, so every bleed carries b of the smallest side
       current. On the comparator schematic at 0.30 V on ss_cold the diode
       keeps 0.0858 uA of a 0.619 uA side current (benches/review/bleed_030.sp,
       now a deck of the comparator and bias cell, run by ``make review`` on
       2026-12-22, and benches/tail.sp, which prints the same).
     - comparator row noise_030 on every corner, met on the schematic at
       134.0 uV on ss_cold (``signoff sim signoff/comparator.toml noise
       --schematic``, 2026-12-22); pending until the layout exists
   * - S4
     - The current formula 2I + 2k(1 - b)I holds only at balance. Fully
       steered, the conducting side's diode and mirror carry the whole tail
       less one bleed. On ff_hot the first-cut column (without buffer) draws
       6.60 uA balanced and 7.20 uA steered, 0.60 uA more. Added to the
       plan's 4.9 uA worst case this is about 5.5 uA against 5 uA. Run on a
       first cut of the plan's preamplifier, 2026-12-21.
     - high
     - Each mirror output runs through a PMOS cascode with its gate at VBL,
       which holds the steered mirror out of saturation. VBL now comes from
       a PMOS diode fed by a copy of the tail reference (case C1 of
       section 5). The supply bench takes the larger of balance and the
       ramp at the far end of the range. On the comparator schematic at
       0.80 V on ff_hot the column draws 4.43 uA with the ramp 5 mV from
       the pixel and 4.63 uA steered (benches/review/steered_current.sp,
       now a deck of the comparator and bias cell, run by ``make review`` on
       2026-12-22).
     - comparator rows current_030_low to current_080_high, met on the
       schematic at every corner, at most 4.63 uA (ff_hot, ``signoff sim
       signoff/comparator.toml supply --schematic``, 2026-12-22); pending
       until the layout exists

3 Review of the revised plan
============================

The plan was revised for cases S3 and S4, and the revision had one more
design review by a reviewer with no part in it, given the specification,
the plan and the locked limits. The two faults found, both shown with short simulations of a
first-cut deck, are given in the table below. That deck is not in the
repository. The sizing code (``python3 -m miramp.sizing.comparator``)
computes the budgets named under the fixes, and the comparator datasheet,
section 7, compares its figures with the schematic runs. At the time of this
review no comparator bench had run. The schematic runs made since are those
of section 4.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The replica sets the bleed from the side current at 0.3 V, so at
       0.8 V on ff_hot the bleed is only 0.51 of the side current. The
       mirrors then carry 1.68 uA instead of 1.2 uA and the column draws
       about 5.4 uA. Cutting I until 0.8 V fits gives 164 uV at 0.3 V. The
       first-cut tail held I(0.3 V) / I(0.8 V) at 0.77 on ff_hot.
     - high
     - The current budget uses the bled fraction at each level, the tail
       holds I(0.3 V) / I(0.8 V) of at least 0.85 at ff_hot, b and k rise
       together, and the buffer is held to 0.5 uA at ff_hot. The noise
       factors of the loads, mirrors and decision devices come from the
       kit's device tables.
     - I(0.3 V) / I(0.8 V) of 0.893 at ff_hot on the comparator schematic
       (benches/tail.sp); comparator rows current_080_low, current_080_high
       and noise_030 on every corner, met on the schematic (section 4)
   * - V2
     - At ff_hot the balanced preamplifier output is 0.28 V below VDD. A
       clamp needs about 0.2 V of rise to carry the bleed and the bleed
       needs about 0.12 V to stay saturated, so the steered column still
       drew 0.16 uA to 0.23 uA more than at balance, and a lower clamp
       raised the noise at 0.30 V to 159 uV to 220 uV.
     - high
     - Case S4 is handled by the cascodes at VBL. A clamp may be kept only
       for the recovery of case S1, with its noise counted. The comparator
       has no clamp.
     - comparator rows current_030_high to current_080_high and noise_030
       to noise_080 on every corner, met on the schematic (section 4)

4 Schematic runs against the findings
=====================================

The comparator and its bias cell were built as schematics and run with the
noise, supply, offset, delay and input capacitance benches at every corner
(``signoff sim signoff/comparator.toml noise supply offset delay cin
--schematic -j 7``, 2026-12-22, the circuit of section 6), with
benches/tail.sp (``python3 -m miramp.scan --bench tail``) and with
the decks of benches/review (``make review``, 2026-12-22). The figure for
each finding is given in the table below. The column comparator datasheet gives every
figure. The five benches, run again with ``-j 2`` on 2026-12-22 on the
netlists of ``make views`` after the bias cell's replica pair became its own
subcircuit, printed the same figures, and so did the tail deck, run one
corner at a time.

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - Case
     - Schematic figure
     - Still open
   * - R1
     - worst current 4.63 uA (ff_hot, output high, ramp at the far end);
       delay at 0.30 V and 0.80 V 101 ns to 265 ns against 80 ns
     - delay rows, missed (the column comparator datasheet, section 8.2)
   * - R2
     - worst noise 138.6 uV (ff_hot, 0.80 V); 115.3 uV to 138.6 uV over
       every corner and level
     - rows after extraction
   * - R3
     - offset sigma 2.03 mV to 2.65 mV over 40 samples at every corner and
       level, worst at 0.80 V on ss_cold
     - rows after extraction
   * - R4
     - hysteresis 0 in all 120 samples; beta B / beta A = 0.5 with A of
       1.8 um2 latches at 5.5 sigma at 0.30 V on ss_cold
     - rows after extraction
   * - R5
     - sigma of vos_080 - vos_030 of 0.45 mV (tt), 1.16 mV (ss_cold) and
       0.26 mV (ff_hot) against the 0.25 mV stretch target
     - stretch row, missed; mirrors near triode on ss_cold (W4)
   * - S1
     - 264.7 ns from the 0.5 V start at 0.30 V on ss_cold, split into
       137.4 ns of recovery, 85.5 ns of decision and 41.8 ns of output chain
     - delay rows, missed
   * - S3
     - diode current 0.086 uA of a 0.619 uA side current at 0.30 V on
       ss_cold; noise 134.0 uV there
     - rows after extraction
   * - S4
     - every supply row takes the larger of the state 250 uV past the trip
       point and the far end; worst 4.63 uA
     - rows after extraction
   * - V1
     - I(0.3 V) / I(0.8 V) of 0.801 (tt), 0.387 (ss_cold) and 0.893
       (ff_hot)
     - rows after extraction
   * - V2
     - no clamp is kept; a clamp with an ideal gate source conducted at
       balance on ff_hot (the column comparator datasheet, section 8.2)
     - none beyond S4

5 Review of the comparator revision
===================================

The first comparator schematic, built to the revised plan, missed its rows
in the two cases C1 and C2 below, found with the noise and supply benches.
The comparator was then revised (cross-coupled PMOS loads of alpha = 0.75
beside the diode loads, VBL from a PMOS diode fed by a copy of the tail
reference, and a self-biased NMOS-input buffer in place of the
complementary one), and the revision had a design review by one reviewer
with no part in it, given the specification, the plan, a description of
the revision and its netlists. The reviewer ran ngspice cases at the worst
corners and found W1 to W6. The cases and what was done are given in the
table below. The figures of C1 and C2 come from ``signoff sim`` runs of
the noise and supply benches and from DC sweeps on the first schematic
(2026-12-22), whose netlists were not kept. The figures of W1 to W6 come
from the reviewer's own ngspice decks of the revision's netlist (tail
3.3 uA, without the long inverter of W2), which are not in the repository.
Figures of the comparator now in use are in the column comparator datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - VBL from a replica of the pair at VRB scales with I(0.3 V), which on
       ss_cold is 0.38 of I(0.8 V). At 0.55 V and 0.80 V on ss_cold the
       mirrors were held out of saturation at balance, their small-signal
       gain fell to about 0.2, and the input noise rose to 327 uV to 435 uV.
     - high
     - Cross-coupled PMOS loads (alpha = 0.75) lower the diode's DC share
       and raise its signal share, and VBL comes from a PMOS diode fed by a
       copy of the tail reference. Noise at most 140 uV on the schematic
       before the output stage of W2 was added.
     - noise rows at every corner (the column comparator datasheet, section 4)
   * - C2
     - The decision nodes sit at two NMOS gate-source voltages, about 0.2 V
       at ff_hot. The complementary self-biased buffer could not sink its
       PMOS floor there, and without floors it left OUT at 0.26 V with
       25 uA through the inverter.
     - high
     - A self-biased NMOS-input buffer into a PMOS mirror, with its tail
       gate on the mirror's diode node. It has no zero-current state (the
       reviewer's start-up runs held).
     - supply rows, which print a figure only with the output settled
   * - W1
     - The delay from a step ending 250 uV past the trip point is 130 ns to
       342 ns at every corner and level against 80 ns, worst at 0.30 V on
       ss_cold from a 0.5 V start. The buffer has 1.2 MHz to 2.5 MHz of
       bandwidth on 0.15 uA to 0.32 uA, and the cross-coupled loads slow
       the preamplifier.
     - high
     - Partly. The output chain of section 6 (buffer floor from VBN, PMOS
       gain stage) takes 31 ns to 55 ns, and loads of 1/1 speed the
       preamplifier. The delay is still 101 ns to 265 ns. The attempts and
       the analysis are in the column comparator datasheet, section 8.2.
     - delay rows, missed and pending
   * - W2
     - Near the trip point the buffer output rests between the rails and the
       output inverter conducts through both devices. At 250 uV past the
       trip point the column drew 6.84 uA at tt and 15.4 uA at ff_hot, and
       the bench, which stood 5 mV off balance, did not see it.
     - high
     - The supply bench now bisects the trip point and takes the state
       250 uV past it. The long inverter first added for this case was
       removed in the second revision (section 6). The buffer now has a
       floor tail from VBN beside its self-biased tail, and a PMOS gain
       stage with an NMOS load from VBN sits between the buffer output and
       the output inverter. 250 uV past the trip point the column draws at
       most 4.56 uA (ff_hot, 0.80 V, output low) on the schematic
       (``signoff sim signoff/comparator.toml supply --schematic``,
       2026-12-22).
     - supply rows current_030_low to current_080_high at every corner,
       each the larger of the state 250 uV past the trip point and the far
       end; their figures stand in the current rows of signoff/pending
   * - W3
     - The ramp input draws 53 fF to 101 fF of charge per 1 LSB step over
       20 ns, because the cross-coupled loads raise the gain that
       multiplies the input device's gate-drain capacitance. 64 such inputs
       on a fine bus leave 0.18 LSB to 0.33 LSB of error 20 ns after a step
       against 0.05 LSB.
     - high
     - None. The input capacitance bench reports the charge of a 1 LSB
       step over 20 ns: 69 fF to 152 fF, worst with the pixel 10 mV above
       the ramp, where the ramp side is nearly idle. A narrower pair and
       neutralizing devices were tried (the column comparator datasheet, section 8.2).
     - input_cap row, missed and pending; rampgen inl and dnl rows
   * - W4
     - At 0.55 V and 0.80 V on ss_cold the mirrors run in triode at balance
       (47 mV to 49 mV), pass 62 % to 65 % of the diode current and have
       an incremental gain of 0.31 to 0.35. The limit set by VBL is 0.69 uA
       to 0.75 uA against a balanced diode current of 0.68 uA.
     - medium
     - None. The noise rows hold (122.8 uV at 0.80 V on ss_cold). The cost
       shows in the offset sigma (2.65 mV at 0.80 V on ss_cold against
       2.03 mV at 0.30 V) and the spread. A VBL diode of 4/1 was tried,
       with about the same offset sigma predicted by the sizing model
       (2.67 mV, not simulated) for 0.23 uA more current
       (the column comparator datasheet, section 8.2).
     - offset_sigma and offset_spread rows
   * - W5
     - When 64 columns of a flat image decide together, VBP dips by 23 mV
       (ss_cold) to 33 mV (tt) and stays 9 mV low after 800 ns. Both diodes
       of every column turn off, and at 0.30 V on ss_cold the delay grows
       from 337 ns to 608 ns.
     - medium
     - None yet. The revision review found the same kick on VBN and VBP
       with the new circuit (case D1 of section 6), and its fix belongs to
       the bias cell.
     - delay rows; frontend mrss flat-image inputs
   * - W6
     - With beta B / beta A = 0.6 the decision stage latches at about
       4.1 sigma of the summed threshold mismatch at 0.30 V on ss_cold
       (kit coefficient 3.9 mV um; 3.9 sigma with n VT of 28 mV in the
       column comparator datasheet, section 5), short of the plan's
       5 sigma, and at
       5 sigma holds 0.30 mV of hysteresis. The sizing model's latch limit
       (0.647) reads this margin high.
     - low
     - beta B / beta A of 0.5 with A of 1.8 um2 and B of 0.9 um2, which
       latches at 5.5 sigma with the kit's coefficient.
     - hysteresis rows: 0 in all 120 samples (a 40-sample run will not
       show 2 columns in 10^5)

6 Review of the second comparator revision
==========================================

The delay, offset and input capacitance benches led to a second revision
(the column comparator datasheet, section 8.2): the long inverter was replaced by a PMOS
gain stage with an NMOS load from VBN, the buffer got a floor tail from VBN
beside its self-biased tail, the loads went to 1/1, the decision ratio to
0.5 with larger devices, the common-source diode to 2/2 and IREF to 3.1 uA.
A clamp between the preamplifier outputs was tried and not kept. This is a
change to the plan's output stage, so the revision had a design review by
one reviewer with no part in it, given the specification, the plan, a
description of the revision with its measured figures, and its netlists.
The reviewer ran ngspice decks of its own at the signoff corners and at
crossings, with a flat image modelled as one column and current sources
drawing 63 times its bias-line currents. Those decks are not in the
repository. The faults found are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - A dark flat image at 0.300238 V on ss_cold, after the ramp returns
       from 0.8 V and the columns hand over to RF(0), pulls VBP down by
       26 mV and VBN by 19 mV through the drains of 64 tails and 128
       bleeds. The bleed then exceeds the side current, the mirror current
       falls from 160 nA to 0.4 nA for about 500 ns, and OUT rises after
       856 ns against 264 ns for a column with quiet bias lines (566 ns
       against 168 ns at tt). A pixel at 0.301215 V then converts 1 LSB
       high. VBP alone gives 531 ns and VBN alone 320 ns.
     - high
     - None yet. VBN and VBP need a low impedance at the columns: a
       buffered or stronger replica, no series rppd on VBN, or bypass of
       about 100 pF on each (20 pF was not enough in the reviewer's run).
       The fix belongs to the bias cell of the front-end tile.
     - delay rows; frontend mrss flat-image inputs
   * - D2
     - At ff, -40 C, 1.32 V, within the specification's ranges but not a
       locked corner, the column draws 4.90 uA 250 uV past the trip point
       at 0.80 V (4.56 uA at ff_hot), and 5.04 uA in one of 30 mismatch
       samples. The self-biased buffer tail carries 0.67 uA there against
       0.28 uA at ff_hot.
     - low
     - None yet. A longer self-biased tail or a lower gate for it, and this
       crossing added to the crossing runs of the supply bench.
     - crossings row (signoff/pending)

The cases that held in the reviewer's runs were the gain stage's
systematic offset (within 0.14 mV at the three corners and six crossings),
the output chain 250 uV past the trip point (fully switched, at most
4.56 uA on the signoff corners), one clean trip in every one of 30 mismatch
samples at ff_hot 0.80 V and ss_cold 0.30 V, the far-end states on six
corners (3.8 uA to 4.9 uA, no stuck state), start-up with 64 columns on the
bias lines, the kick of 64 outputs switching on VBN (at most 3 mV and
1.6 ns), and a flat image in coarse segment 6.

7 Third review: the comparator after its schematic benches
==========================================================

The schematic of the second revision missed every delay row and the input
capacitance row. Probes of its netlist with the project's benches (P1 to
P5) and a review of the plan's revision by one reviewer with no part in it,
who ran first-cut decks of their own (T1 to T5), led to section 4.7 of the
plan: NMOS cascodes on the pair drains with VBC from a replica at VRT, hold
PMOS devices with VBH from a replica at VRB, and the delay budgeted by part.
The figures of the failing cases are those of the probes and of the
reviewer's decks, which are not in the repository. The cases, what was
built and what covers each are given in the table below. Figures of the
circuit now in use are in the column comparator datasheet, sections 4 to 6,
from the ``signoff sim`` run of 2026-12-22 at 20:57 UTC and
``python3 -m miramp.cascode``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - With the pixel 10 mV above the ramp, the ramp-side output is nearly
       idle and a 1 LSB ramp step moves it many times through the input
       device's gate-drain capacitance: 120.7 fF at tt and 151.8 fF at
       ss_cold against 40 fF.
     - high
     - NMOS cascodes (4/0.5) on the pair drains, gate at VBC. The input
       capacitance is now 33.5 fF to 35.9 fF in every state and corner.
     - comparator row input_cap (cin bench) at tt, ss_cold and ff_hot
   * - P2
     - From the 0.5 V start at 0.30 V on ss_cold the idle output had risen to
       VDD and came back on the diode's 0.09 uA, 137 ns of 265 ns.
     - high
     - Hold PMOS from each output into the other pair drain, gate at VBH
       from the replica of T4. The idle output stops about 190 mV to 280 mV
       above balance. The worst recovery is now 75.2 ns, at 0.30 V on
       ss_cold, where the hold cascode of H1 lets the hold take only a third
       of the conducting side's current, and 31.7 ns to 68.8 ns elsewhere.
     - recovery figures of the delay bench for every row; delay rows in
       signoff/pending
   * - P3
     - A tail that keeps its whole current at 0.30 V still left every delay
       row at 99 ns to 154 ns. The output chain alone took 33 ns to 62 ns,
       and more decision current broke the 5 uA row.
     - high
     - None yet. The decision stage and output chain are the next revision
       of the comparator. The output chain now takes 28.7 ns to 51.8 ns
       against its 20 ns budget.
     - decision and output-chain figures of the delay bench; delay rows in
       signoff/pending
   * - P4
     - A complementary input reached 150.9 uV and 6.49 uA, wide pairs 366 fF
       to 448 fF of input capacitance, a local loop 184.5 ns at 4.91 uA, and
       weak-inversion tails 6.2 uA to 7.0 uA on ff_hot.
     - medium
     - Not taken. The single NMOS pair stays, and its starvation at 0.30 V
       on ss_cold (0.37 of its current) stands as the reason for the
       likeliest out-of-reach rows.
     - delay rows at 0.30 V on ss_cold in signoff/pending
   * - P5
     - An AC-coupled, auto-zeroed input needs at least 2.8 pF a side at
       ff_hot for 150 uV (268,000 um2 of MIM for 64 columns), and at 1.61 pF
       left the noise at 142 uV to 164 uV and the delay at 115 ns to 152 ns.
     - medium
     - Not taken, so no test covers it.
     - none, not built
   * - T1
     - Fold sources set for the balanced current starve when the input
       steers more than about 20 mV: the fold node falls to 0.05 V to
       0.43 V and the input capacitance is 77 fF to 124 fF.
     - high
     - The folded load is dropped.
     - the folded load's figures in section 4.7 of the plan (a probe of the
       plan, not rerun): 79 fF to 131 fF, 85 ns to 520 ns
   * - T2
     - With the fold sources drawing 3.38 uA to 4.16 uA, a decision node
       carries 0.09 uA to 0.18 uA, no more than the bled PMOS load gives.
     - medium
     - Dropped with T1.
     - the folded load's figures in section 4.7 of the plan (a probe of the
       plan, not rerun): noise 136 uV to 170 uV at 4.55 uA to 4.98 uA
   * - T3
     - With hold devices the recovery was 55 ns to 72 ns against a 30 ns
       budget and the output chain 33 ns to 62 ns against 20 ns.
     - high
     - The delay bench prints its split (recovery, decision, output chain)
       for every row, and the budget is the next revision's.
     - recovery, decision and buffer figures of the delay bench for every
       row at every corner; the column comparator datasheet, section 6.1
   * - T4
     - With VBH at the balanced output level, the hold never turns on, and
       a replica at VRT would make the hold carry 0.38 of the diode's share
       at 0.30 V on ff_hot and up to 12 times it on ss_cold.
     - medium
     - VBH one hold VSG below the balanced output of a replica at VRB. The
       hold carries 0.01 % to 4.16 % of the diode current at balance, most
       at 0.30 V on ff_hot. The first replica, which fed its hold copy
       through a cascode copy, gave no hold at ss_cold and was replaced by
       a narrow pair finger.
     - ``python3 -m miramp.cascode`` (hold share at every corner and level,
       against 10 %); tests/test_cascode.py
   * - T5
     - At 0.80 V on ss_cold the output less the tail voltage leaves less
       than the pair and cascode need together, and no fixed VBC serves
       every corner.
     - medium
     - VBC from a replica at VRT: windows open at tt and ff_hot with at
       least 15 mV of margin to each end. The loads are 2/0.5, not the
       plan's 8/0.5, because every load that opened the window at 0.80 V on
       ss_cold raised the noise at 0.30 V on ff_hot above 150 uV (8/0.5:
       25 mV of window, 162.1 uV). At ss_cold the windows of every steered
       state and of balance at 0.80 V stay closed, and the cascodes leave
       saturation by up to 78 mV while the pair stays saturated.
     - ``python3 -m miramp.cascode`` (window and margins at every corner,
       level and state); input_cap row at ss_cold; the column comparator
       datasheet, section 8.3
   * - H1
     - Found by the offset bench on this revision: at 0.30 V on ss_cold with
       the ramp more than 53 mV below the pixel, the starved tail (0.83 uA)
       cannot carry both bleeds (2 x 0.47 uA). A hold straight into the other
       pair drain took the idle bleed out of the conducting input device,
       whose output then rose above the idle one, and OUT went low with the
       pixel above the ramp. The nominal run and 34 of 40 samples printed no
       offset.
     - high
     - The hold reaches the other pair drain through a hold cascode (2/0.5)
       at VBC beside that side's own (4/0.5), so it takes at most a third of
       the conducting side's current. The worst recovery rose from 31.8 ns to
       85.3 ns, and is 75.2 ns with the bias-line bypass of F1.
     - comparator rows offset_030, offset_sigma_030 and hysteresis_030 at
       ss_cold (the coarse sweep covers +/-64 mV)

8 Review of the preamplifier revision
=====================================

The revision of section 7 departs from the plan in two ways: the loads are
2/0.5 rather than 8/0.5 (case T5), and the hold reaches the other pair drain
through a hold cascode (case H1). It had a design review by one reviewer
with no part in it, given the specification, the plan, the locked limits, a
description of the revision and its two netlists. The reviewer ran ngspice
decks of their own at the signoff corners and at crossings, including 64
columns on one bias cell, and found F1 to F7. Those decks are not in the
repository. The cases and what was done are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - F1
     - Case D1 of the second review on the new bias lines: with 64 columns
       on one bias cell at 0.30 V on ss_cold and the ramp stepping from
       0.80 V to 250 uV past the trip, OUT rose 529 ns after the step
       against 222 ns for one column. VBH moved by -97.5 mV, VBC by +55 mV,
       VBL by -42 mV and VBN by -21 mV. At 0.80 V on ss_cold, falling from
       0.30 V, VBH moved by -223 mV and VBC by -131 mV.
     - high
     - Bypass of kit MOS fingers (10 um x 2 um) on every line, 35,600 um2
       in all and no current, sized in 15 variants. Low-impedance outputs
       would need about 100 times the reference current on VBN. With it,
       64 columns take 234.6 ns against 210.4 ns for one at 0.30 V on
       ss_cold, and every line is within 4.3 mV 20 ns after the step.
     - benches/review/flat_image.sp and flat_image_single.sp
       (``make review``); the column comparator datasheet, section 8.3
   * - F2
     - The hold does not keep the idle output near balance. With the ramp
       at 0.80 V and the pixel at 0.30 V the idle output sat at 1.125 V
       (tt), 0.958 V (ss_cold) and 1.271 V (ff_hot) against 0.870 V, 0.677 V
       and 1.078 V at balance, because the idle side's cross-coupled load,
       whose gate sits on the low conducting output, adds 0.85 uA to its
       bleed (0.43 uA) while the hold cascode passes at most 1.27 uA. The
       preamplifier recovered 84.3 ns after the 0.5 V start at 0.30 V on
       ss_cold, against the plan's 30 ns budget and its probe's 55 ns to
       72 ns (227 ns with the hold off).
     - medium
     - None in this revision. A larger hold share brings back case H1 at
       0.30 V on ss_cold, where the starved tail cannot carry both bleeds.
       The recovery belongs to the delay work that follows (limiting the
       cross-coupled load in the steered state, or the equalizing switch
       of finding U1).
     - recovery figures of the delay bench (75.2 ns at 0.30 V on ss_cold);
       delay rows in signoff/pending
   * - F3
     - At crossings on 1.08 V the input capacitance passes 40 fF: 43.3 fF
       at fs, 85 C (ramp 0.80 V, 0.25 mV on the output-high side), 40.1 fF
       at fs, -40 C and 40.3 fF at ss, 85 C. There the conducting pair is
       41 mV and the cascode 114 mV below their saturation voltages. It
       follows from the 2/0.5 loads of case T5.
     - medium
     - None in this revision. The wider loads that would help break the
       noise row at ff_hot (case T5). The crossings are listed in
       signoff/pending for the crossing runs.
     - crossings row in signoff/pending
   * - F4
     - At ss_cold the conducting cascode is 55 mV to 57 mV below its
       saturation voltage in every steered state at every level, and 29 mV
       to 31 mV below at balance at 0.55 V and 0.80 V, more states than the
       revision's description named. No row fails at ss_cold.
     - low
     - The column comparator datasheet, section 6.3, gives every state.
     - ``python3 -m miramp.cascode``
   * - F5
     - The mirror output device is 14 mV to 56 mV below its saturation
       voltage at balance at every corner. At 0.55 V on ss_cold the mirror
       carries 421 nA against the diode's 600 nA (0.70). VBL comes from a
       diode on IREF, not from a replica of the balanced mirror branch.
     - low
     - None in this revision, as in case W4. No row failed in the
       reviewer's runs (offset sigma at most 2.25 mV).
     - offset_sigma and noise rows at every corner
   * - F6
     - At ff, -40 C, 1.32 V, within the specification's ranges, the column
       drew 5.05 uA at 0.80 V 0.2 mV past the trip point (case D2 drew
       4.90 uA on the earlier circuit).
     - low
     - None in this revision. The crossing is listed for the crossing runs.
     - crossings row in signoff/pending
   * - F7
     - The bias cell draws 11.61 uA from its supply at ff_hot, and 14.81 uA
       with the 3.2 uA of IREF against the plan's 13 uA (13.96 uA at tt).
     - low
     - None in this revision. The bypass added no current (14.66 uA at
       ff_hot with IREF). The VBC replica runs on a whole tail copy, and
       a smaller one is left for the layout of the bias cell.
     - bias cell current of the supply bench (idd_bias)

The cases that held in the reviewer's runs were the hold's share at balance
(at most 4.4 %, at most 3.7 % at every crossing), VBC between 0.957 V and
1.002 V over 13 corners, bias-cell start-up in 16 runs, no wrong output
sign in DC sweeps of each input from 0.2 V to 0.9 V at three levels and 13
corners and beyond 20 mV from balance in 40 mismatch samples at each signoff
corner, offset sigma at most 2.25 mV, input capacitance at most 36.4 fF on
the signoff corners in settled states, current at most 4.73 uA, noise at
most 136 uV measured across the decision nodes, and the delay figures of
the revision.
