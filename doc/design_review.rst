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
benches are those of signoff/NAME.toml.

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
     - comparator rows noise_030, noise_055 and noise_080 at every corner;
       noise bench at the crossing ff, 1.08 V, 85 C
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
       junction-8 level and a main-node level of one segment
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
Cases 3 and 4 were simulated at schematic level with the decks in
benches/review (``make review``, 2026-12-21). The circuit there is a first
cut (input pair 10 um / 1 um, tail 20 um / 1 um, PMOS loads 4 um / 2 um,
bleed 0.78 uA from one shared VBP), not a sizing of the comparator, which is
not built yet. Cases 1 and 2 concern blocks not built yet and were not
simulated. The cases are given in the table below.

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
     - pending row comparator:spec:delay_rise_030 until the comparator and
       its delay bench exist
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
     - pending row rampgen:spec:inl until the ramp generator exists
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
       keeps 0.087 uA of a 0.628 uA side current (benches/review/bleed_030.sp,
       now a deck of the comparator and bias cell, and benches/tail.sp,
       2026-12-22).
     - comparator row noise_030 on every corner, met on the schematic at
       135.4 uV on ss_cold; pending until the layout exists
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
       a PMOS diode fed by a copy of the tail reference (case W0 of
       section 5). The supply bench takes the larger of balance and the
       ramp at the far end of the range. On the comparator schematic at
       0.80 V on ff_hot the column draws 4.23 uA balanced and 4.31 uA
       steered (benches/review/steered_current.sp, now a deck of the
       comparator and bias cell, 2026-12-22).
     - comparator rows current_030_low to current_080_high, met on the
       schematic at every corner, at most 4.50 uA (ff_hot); pending until
       the layout exists

3 Review of the revised plan
============================

The plan was revised for cases S3 and S4, and the revision had one more
design review by a reviewer with no part in it, given the specification,
the plan and the locked limits. The two faults found, both shown with short simulations of a
first-cut deck, are given in the table below. The sizing code
(``python3 -m miramp.sizing.comparator``) computes the budgets named under
the fixes, and doc/comparator.rst gives its printout for the chosen sizes.
No comparator bench has run yet.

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
noise and supply benches at every corner
(``signoff sim signoff/comparator.toml BENCH --corner CORNER --schematic``,
2026-12-22), with benches/tail.sp (``python3 -m miramp.sizing.scan --bench
tail``) and with the decks of benches/review (``make review``). The figure
for each finding and the sizing model's prediction, where no bench exists
yet, are given in the table below. doc/comparator.rst gives every figure.

.. list-table::
   :header-rows: 1
   :widths: 6 50 44

   * - Case
     - Schematic figure
     - Still open
   * - R1
     - worst current 4.50 uA (ff_hot, fully steered, output low); 4.05 uA
       to 4.50 uA at 0.30 V and 0.80 V on every corner
     - delay rows; the model predicts 138.7 ns at 0.30 V on ss_cold
   * - R2
     - worst noise 140.0 uV (ff_hot, 0.80 V); 113.8 uV to 140.0 uV over
       every corner and level
     - rows after extraction
   * - R3
     - none yet; the model predicts an offset sigma of at most 1.30 mV
     - offset bench, 40 samples
   * - R4
     - none yet; beta B / beta A = 0.6 against a 5 sigma latch limit of
       0.647 in the model
     - offset bench, both search directions in every sample
   * - R5
     - none yet; the model predicts 0.61 mV for the spread on ss_cold
     - offset bench (stretch row)
   * - S1
     - none yet; the model predicts a recovery of 81.3 ns in a delay of
       138.7 ns at 0.30 V on ss_cold
     - delay bench with starts of 10 mV, 62.5 mV and 0.5 V
   * - S3
     - diode current 0.087 uA of a 0.628 uA side current at 0.30 V on
       ss_cold; noise 135.4 uV there
     - rows after extraction
   * - S4
     - 4.23 uA balanced and 4.31 uA steered at 0.80 V on ff_hot; every
       supply row takes the larger
     - rows after extraction
   * - V1
     - I(0.3 V) / I(0.8 V) of 0.797 (tt), 0.381 (ss_cold) and 0.893
       (ff_hot); current at 0.80 V at most 4.50 uA and noise at 0.30 V at
       most 139.8 uV on ff_hot and ss_cold
     - rows after extraction
   * - V2
     - no clamp; the steered current is held by the cascodes
     - none beyond S4
