Input path time budget
======================

A new column current must reach every comparator input within 20 ns, to 0.25 LSB
(0.5 uA), whatever the previous pixel was. This note splits that time between the stages
of the input path, for the circuit as it stands and for the design point we propose to
build next. Nothing in the proposed column has been simulated. Its figures follow from
today's measured ones through the scaling laws below, and a review of this note (design
review, P1 to P13) found that several of those laws do not hold, so the point does not
yet meet its budgets and is not built. The section at the end lists what the next point
must change.

Today's figures are from the CI run of commit 322af02 and the design review's runs at
commit a32717d (input_step, schematic with the array extracted). The power figures are
from the power bench in the CI run of commit bdf5810 (2.25 mW at tt, schematic with the
array extracted).

Stages of a step
----------------

A full-scale step passes four stages one after the other.

- The column. x moves 37 mV for 32 uA, so the 2 pF column charges through about
  1.35 kohm, a time constant near 2.7 ns. To 0.5 uA of a 32 uA step takes ln(64) time
  constants, 11 ns.
- The gate line. gn moves 211 mV while the OTA's 120 uA tail charges about 7 pF, so gn
  slews for about 12 ns.
- The loop. Its crossover is set by the master's transit frequency at the lowest current
  (W/L = 10/4 near Vov = 0.15 V at 8 uA, about 70 MHz). The loop's time constant is about
  9.5 ns there, and the small-step delay runs from 10.6 ns at 2 uA to 6.7 ns at 30 uA.
- The drift. After the loop lands, the servo brings x back 24 mV over hundreds of ns. The
  column's charge (C_col dVx/dt, about 0.2 uA) and the output conductance of the
  uncascoded sources at x (32 uA extra current and 8 uA standing bias, about 90 kohm)
  move every comparator input by 0.5 uA from 30 to 300 ns after the step.

The stages overlap only in part, so today's 32 to 36 ns of settling is close to their sum.

Scaling laws
------------

For mirror devices of fixed matching the area goes as 1/Vov^2. The gate line's
capacitance then falls as 1/Vov^2, gn's swing for a given current ratio grows as Vov, and
the transit frequency at the lowest current grows as I_min x Vov. With the small-step
delay written as t0 + c / sqrt(I_B + I_col), today's 10.6 and 6.7 ns at 2 and 30 uA give
c = 25 ns uA^0.5, and c falls as the transit frequency rises. The standing bias costs
about 34 uW per uA at tt (1.84 mW at 8 uA and 2.39 mW at 24 uA, design review W1).

Proposed design point
---------------------

- Master and copies at W/L = 7/4, 1.2 times today's Vov at a given current and 0.7 times
  the area. With I_B = 24 uA the largest current is 56 uA instead of 40 uA, so the
  copy's Vov there is 1.4 times today's largest (0.47 V against 0.34 V), which is where
  the design review puts the limit for copy and cascode at ss, 105 C, 1.71 V with vcn
  raised 0.1 V and in[k] at its reset level of 0.9 V or more (W3).
- Standing bias I_B = 24 uA, with the bias-cancel legs and the leg cascodes scaled with
  it (three times the width), so leg 15 stays saturated at ss, -40 C (design review W2).
- The active diode's folded-cascode OTA replaced by a class-AB gate-line driver whose
  standing current is a quarter of today's 120 uA tail and whose slew current is not
  standing current. The termination feed (48 uA) scales down with it.
- The sources at x cascoded, or the 32 uA of extra current taken off x before it, and
  the auxiliary loop's time constant held at 0.5 us or more.
- The comparator's preamplifier halves at 4 uA each instead of 8 uA, which the memory
  budget must then be checked against (signoff/pending, comparator_memory).

.. list-table:: Full-scale step, today and proposed (tt, ss and ff alike unless noted)
   :header-rows: 1
   :widths: 24 24 24 28

   * - Stage
     - Today
     - Proposed, on paper
     - How it was scaled
   * - column to 0.5 uA
     - 11 ns
     - 11 ns
     - unchanged, M1 and its 72 uA
   * - gate-line slewing
     - 12 ns
     - about 3 ns
     - C 0.7 times, swing 0.16 V instead of 0.21 V (24 to 56 uA at 1.2 times the Vov),
       slew current twice today's from the class-AB output
   * - loop time constant at I_min
     - 9.5 ns at 8 uA
     - about 2.6 ns at 24 uA
     - transit frequency times 3 x 1.2
   * - settling, sum of the above less overlap
     - 32 to 36 ns
     - about 18 ns
     - column, slewing, then 2 loop time constants to 0.5 uA
   * - small-step delay spread, 2 to 30 uA
     - 3.6 to 4.0 ns
     - about 0.77 ns
     - 0.92 ns measured at I_B = 24 uA (tt, design review), divided by 1.2
   * - drift from 30 to 300 ns
     - 0.5 uA
     - under 0.1 uA
     - cascoded sources at x, column share 2 pF x 24 mV / 0.5 us = 0.1 uA

The 1 uA steps at 2 and 30 uA are the small-step delays above: 10.6 and 6.7 ns today at
tt, and about 4.5 and 3.7 ns on paper. At ss and ff today's delays are within 1 ns of tt
(doc/input_delay.rst), and the scaling is the same.

Power at tt
-----------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Part
     - Today
     - Proposed, on paper
     - Change
   * - whole quantizer, power bench
     - 2.25 mW
     -
     -
   * - standing bias, 8 to 24 uA
     -
     -
     - +0.55 mW
   * - active diode OTA and termination feed
     - about 0.59 mW
     - about 0.18 mW
     - -0.41 mW
   * - comparator preamplifiers, 15 x 2 halves
     - about 0.43 mW
     - about 0.22 mW
     - -0.22 mW
   * - total
     - 2.25 mW
     - about 2.17 mW
     - -0.08 mW

This would meet the 2.3 mW budget by 0.13 mW, but only with the least certain saving (the
preamplifier), and without it the point reads 2.39 mW (design review, P13). The sequencer's clock is stopped
outside test mode, and the flow's own estimate puts its idle share near 8 uW (doc/
sequencer_flow.rst).

Risks
-----

- The class-AB driver is a new block. Its stability with the gate line and the master's
  gm at 24 to 56 uA must hold 60 degrees at every corner, and it must start up from any
  state (startup bench).
- The delay spread meets its 0.8 ns only just on paper, and settling keeps 2 ns. The
  spread is the row most likely to stay open.
- Three times the leg width raises the array's capacitance at in[k] and the leg
  mismatch. dnl_mismatch read 0.40 LSB in its worst sample with 8 uA, and the design
  review (W2) expects the array's DNL to grow.
- Halving the preamplifier current slows the comparator's reset and may bring its memory
  back. It is the least certain saving, and without it the total is about 2.39 mW.
- The input path's common offset under mismatch (about 1.25 uA, design review I2) is not
  addressed by this point and needs its own change and row.

After the review
----------------

The review's corrections change the estimates as follows, and the next point starts from
them.

- Settling is about 22 ns at tt and 24 ns at ss, not 18 ns. The transit frequency at the
  lowest current rises about 2 times with I_B = 24 uA and fixed L, not 3.6 times, and
  settling to 0.5 uA takes about four loop time constants (P3).
- The class-AB driver's small-signal gm comes from its standing current only, and its
  output stack does not fit 1.71 V at ss, -40 C (P4, P5). An adaptive-tail OTA is the
  plan's other option.
- Threshold mismatch does not fall with a smaller copy, because the thresholds are
  absolute currents, so DNL under mismatch grows with I_B (P1, P10).
- The stack under in[k] must hold up to 64 uA of master current, which leaves today's
  10/4 copy at 1.26 times today's Vov (P2).
- The termination feed must stay above the full-scale imbalance, and M1's current and the
  sources at x must be settled together (P7 to P9).

Common offset
-------------

At zero column current the master should carry the standing bias I_B alone. Whatever it
carries beyond that moves all fifteen thresholds together, so we read it as the input
path's common offset. The input_offset bench reads it in the whole quantizer at trim 16
with the test DAC off, 0.2 ns before the first rising clock edge, while the comparators
are still in the reset of the operating point. The master's current is taken from a 0 V
source at the array's d and I_B from one at its ibm, because the extracted array has
renumbered devices and the headroom bench's device probes find nothing there. At tt this
reading lay within 0.004 uA of the headroom bench's, which reads device currents before
the sixth edge. With every cell from its schematic (signoff sim --schematic of both
benches, nominal) the two gave 0.158 and 0.162 uA. With the array extracted, a copy of the
input_offset deck that named the array's extracted devices gave 0.152 uA before the first
edge and 0.151 uA before the sixth.

The row input_common_offset judges the sigma over 8 fixed-seed mismatch samples at tt.
The signoff sim of input_offset at tt, 8 samples, schematic with the mirror array
extracted, gave a sigma of 1.17 uA, over the row's limit, so the row is listed in
signoff/pending. This is close to the design review's estimate of about 1.25 uA (I2). The
nominal figures come from signoff sim of input_offset with no samples at each corner,
schematic with the mirror array extracted.

.. list-table:: Common offset, schematic with the mirror array extracted
   :header-rows: 1
   :widths: 50 50

   * - Run
     - master current less I_B (uA)
   * - tt, samples 1 to 8
     - -0.471, -0.774, -2.177, -2.536, -2.540, +0.560, -0.560, -0.260
   * - tt, 8 samples, mean
     - -1.09
   * - tt, 8 samples, sigma
     - 1.17
   * - tt_025C_1v80, nominal
     - 0.152
   * - ss_n40C_1v71, nominal
     - 0.107
   * - ff_105C_1v89, nominal
     - 0.223

Measured against the budget
---------------------------

Scratch runs of input_step with the drift figure (schematic blocks with the array
extracted; design notes, Drift after a full-scale step) put the stages of the table above in a different order from the estimate. The
column and the servo's drift matter less than assumed, because a four times slower
servo took 8 ns off the up step and nothing off the down step. What sets the figures is the gate loop at 8 uA of
master current, which decides the down step, and the comparator inputs, which swing 0.4 V
in reset and reach the clamps, which decides the up step. I_B = 16 uA with a slow servo
gave 26.1, 24.6 and 31.6 ns of settling at tt, ss and ff for 2.46 mW, so no point within
the 2.3 mW budget meets the 20 ns yet.
