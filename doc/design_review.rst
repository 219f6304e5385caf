Design review
=============

The plan was reviewed before any circuit was drawn up. The faults found, and how the plan
and the circuits answer them, are below. "Covered by" names the bench or test that now
exercises the case; "not yet" means no run covers it so far.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A PMOS common-source auxiliary amplifier puts x at VDD - VSG, about 0.65 V at ss,
       -40 C and 1.71 V, so M1's gate would need to sit below ground.
     - blocks every conversion
     - x is regulated to about VDD - 0.35 V by a folded-cascode amplifier against xref, M1
       is W/L = 40/0.5 in its own well, and d is held near 0.95 V by the active diode.
     - headroom bench at the corners and crossings (doc/headroom.rst)
   * - R2
     - A transmission gate as column switch has under 0.1 V of overdrive at ss and -40 C,
       and drops 70 mV at 32 uA.
     - blocks column swing
     - PMOS-dominant column switch (W/L = 20/0.15) with a small NMOS beside it.
     - colswing bench, every corner
   * - R3
     - Ramp samples that land on the ideal thresholds make zero code errors impossible.
     - blocks the conversion rows
     - Code errors counted outside a band around the ideal thresholds, ramp started half
       a step off, sine aperture fitted and printed.
     - tests/test_measure.py; ramp and sine benches
   * - R4
     - Copies of 30 um2 at VGS - VT = 0.2 V give sigma(DNL) near 0.19 LSB.
     - blocks dnl_mismatch
     - Copies W/L = 10/4 (40 um2), threshold units 3/2 (6 um2), bias legs 16/2 (32 um2).
     - ramp with 8 mismatch samples (dnl_mismatch); the 30-sample run (make mismatch30) is
       not yet recorded
   * - R5
     - A leg of N units written with m=N alone gets one unit's mismatch.
     - blocks dnl_mismatch
     - Every multi-unit device carries m=N and mult=N (scripts/netlist_gen.py types them).
     - not yet (the 30-sample per-leg sigma run)
   * - R6
     - Units switched into the master's width give a non-uniform trim law of the wrong sign.
     - blocks trim_full_scale
     - Fixed 29-unit threshold master fed with (100 + n) x 0.25 uA.
     - trim bench (codes 16 and the chosen code, three temperatures)
   * - R7
     - With the column switch open, col charges past vdda, and on exit its charge lands on x.
     - costs margin, overstress
     - Make-before-break park clamp on col in test mode, comparator input clamps.
     - testmode bench with entry and exit at 32 uA
   * - R8
     - Plain PMOS DAC units at 0.9 V VSD copying a cascoded master run 3 to 5 % high.
     - blocks sequencer_thresholds
     - The DAC master is held by an OTA at xref, the units' own drain level, and thresholds
       are reported at code - 0.5.
     - testmode bench; headroom bench (master and unit VSD)
   * - R9
     - The power budget left out the threshold master, its feed and a stronger active diode.
     - costs margin
     - Budget of 2.0 mW with those parts.
     - power bench
   * - R10
     - A 340-conversion ramp of the whole circuit takes about 13 minutes.
     - costs margin
     - 170-conversion ramp from -0.45 to 16.5 LSB.
     - CPU time of the ramp recorded in the README

Second review
-------------

Two more cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With a 0.5 LSB band, an off-by-one code is accepted at every input from 0 to 30 uA,
       so threshold 8 moved to 13.4 uA (DNL -0.8 LSB) still gives zero code errors.
     - hides a failing converter
     - The band is 0.3 LSB (0.6 uA), the limit on systematic threshold error.
     - tests/test_measure.py, the case with threshold 8 at 13.4 uA
   * - S2
     - The sequencer sampled DAC code 0 one clock after raising test, while the column
       switchover from 32 uA was still settling, and the first reading is kept.
     - wrong thresholds in test mode
     - The sequencer holds dac at 0 for 16 clocks after raising test before it records.
     - tests/sequencer_tb.sv; testmode bench with 32 uA on the column at entry

Review of the first circuit
---------------------------

The first whole circuit was read and run again outside CI, and the amended plan was read
once more by one reviewer who had no part in it (C1 to C6, A1 to A5). Figures below are
from the schematic unless they name the extracted array, from `signoff sim` runs of the
branch that made the change, and are superseded by the CI run recorded in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A full-scale column step settled at the master to 0.25 LSB after 56 to 82 ns, with
       several uA of overshoot. A column current that changes every conversion converts
       wrongly after large steps.
     - blocks conversion_sine, decision_time
     - Damping network removed. d is terminated by a diode of dref's own units fed by
       dref's own source, the active diode is a folded-cascode OTA, and 32 uA more flows
       through M1. Settling is now 32 to 38 ns, still over the 20 ns budget (open).
     - input_step rows input_settling and input_delay_spread, random bench
       (conversion_random), every corner
   * - C2
     - A comparator alone tripped with 0.77 uA spread against 0.07 uA, and eight mismatch
       ramps gave \|DNL\| of 0.70 to 1.11 LSB.
     - blocks dnl_mismatch
     - Auto-zeroed preamplifier ahead of an NMOS latch fired after T_int. 30 samples give
       sigma 0.047 uA and mean -0.104 uA (comparator_trip), and ramps of samples 1 to 7
       give 0.20 to 0.30 LSB.
     - comparator_trip with 30 samples (make comparator30); ramp with 8 samples
   * - C3
     - CI took 313 CPU-minutes. A 2-core machine would pass CI's 120-minute limit.
     - blocks every landing on a small machine
     - A maximum time step in every transient, and trtol=1 where the latch needs it. The
       per-bench CPU table is doc/ci_time.rst.
     - CI's CPU-minutes in the README
   * - C4
     - The sequencer read thresholds up to 0.8 uA below the ramp (0.41 LSB of 0.5).
     - costs margin
     - The extra current through M1 now has its own gate line (ie) from its own iref
       master, so DAC code changes no longer move it. The testmode bench gives 0.17 LSB.
       The run between the two input-path changes was not made, so the share of each in
       the repair is not known.
     - testmode bench, tt
   * - C5
     - The test DAC master's OTA loop and the active diode's second stable state had no
       row.
     - blocks the stability and start-up check
     - dac_loop opens the loop at the master cascode's gate (Middlebrook). It gave 47, 46
       and 61 degrees, so the OTA's dominant-pole capacitor went from 0.15 to 0.6 pF (75,
       71, 82 degrees). startup ramps supplies and iref from zero, at 0 and 32 uA, with
       iref late and with the pixel current on first, and compares x, d, gn and the supply
       current with a run powered from the start: 0 levels off at every corner.
     - dac_loop and startup benches, every corner
   * - C6
     - M1 near the edge of saturation at ss, 105 C, 1.71 V with full-scale input.
     - costs margin
     - The headroom bench prints M1's VSD less its saturation voltage: 24 mV at that
       crossing with the new input path. Margin is thin (I3 below).
     - make headroom, corners and crossings
   * - A1
     - The damping network's zero near 9.5 MHz sat under the 27 to 50 MHz crossover.
     - blocks the settling budget
     - No pole-zero pair is left: d is resistive through the termination diode. Gate loop
       75 to 76 degrees at 0 uA and 65 to 69 degrees at 40 uA.
     - gate_loop at 0 and 40 uA, every corner (own row gate_loop_margin, 60 degrees)
   * - A2
     - Extra current through M1 from two unlike chains moved all thresholds by 0.5 LSB
       between corners.
     - blocks conversion_ramp and conversion_sine at ss and ff
     - Feed and sink come from one iref current at matched, cascoded drains. The common
       offset still moves 0.107 LSB between corners against 0.1 LSB (open).
     - headroom bench (master current at zero input), ramp thresholds
   * - A3
     - Integrating before the latch adds decision time at ss.
     - blocks decision_time
     - T_int from an iref-biased ramp, NMOS latch. Comparator 8 alone decides in 3.87 ns
       at ss. In the whole circuit comparators 1 and 8 did not toggle at ss (open).
     - decision bench at ss; comparator_decision
   * - A4
     - A 64 uA sink of 256 iref units loaded d with about 156 fF.
     - blocks active_diode_stability
     - The sink of 128 units sits under one cascode, so d sees one drain.
     - gate_loop, every corner
   * - A5
     - New benches and faults push CI past its time.
     - costs margin
     - Budget 150 CPU-minutes, measured per bench.
     - doc/ci_time.rst and the README

Review of the changed input path
--------------------------------

The input path's second round (folded-cascode active diode, diode termination of d, 32 uA
extra current through M1 from its own master, M1 at W = 120 um, filtered cascode gates)
is a change beyond the amended plan. One reviewer who had no part in it read the
specification, the plan and the change alone, worked by hand calculation with
single-device ngspice runs, and reported the cases below. None of I2 to I7 is mended yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I1
     - M1 written as one W = 120 um device is past the binned models' widest bin (100 um),
       so the leaf does not load with the kit's sky130.lib.spice. signoff's continuous
       models accept it, so the project's own runs were not affected.
     - blocks use with the binned models
     - M1 is written as two 60 um halves (m=2, mult=2). Mended.
     - every bench
   * - I2
     - The termination diode takes about 213 uS at tt, so every mV at d moves the master
       current by 0.21 uA. Diode, feed, OTA and extra-current mismatch give a common
       offset of about 1.25 uA (0.62 LSB) sigma, which uses up much of the 2 LSB trim
       range, and its temperature coefficient adds about 0.14 LSB sigma to full-scale
       error after a 25 C trim. DNL is not affected.
     - costs margin
     - Fewer diode units with more feed, a larger OTA input pair (W/L = 20/0.5).
     - trim bench with mismatch samples; a mismatch run of the input path alone
   * - I3
     - dref rises with temperature, so x - d at fs, 105 C, 1.71 V is about 21 mV less
       than at ss, where only 24 mV was left over M1's saturation voltage.
     - costs margin
     - A dref unit at lower current density, or d referred to x.
     - make headroom with the fs corner added
   * - I4
     - The OTA's fold sources sit at 0.12 to 0.16 V VSD and give 114 to 130 uA against the
       120 uA tail at ff and fs, hot. A full-scale step then collapses one fold node.
     - costs margin, likely part of the settling shortfall
     - Fold cascodes at W = 80 um, so h sits at x's level.
     - operating point of the fold nodes at every corner, input_step
   * - I5
     - M1's gate at sf, -40 C with test code 80 is about 0.16 V, close to the 0.15 V floor.
     - costs margin
     - Measure at sf in test mode; M1 wider if under 0.17 V.
     - headroom in test mode
   * - I6
     - The sine's aperture fit sits at 9.9 ns, the top of its 0 to 10 ns range, so some
       sine errors come from the clipped fit.
     - hides the cause of errors
     - The plan fixes the range. An input path whose delay leaves the range is a circuit
       failure, and the range is kept.
     - sine bench
   * - I7
     - The gate loop's time constant is about 9.5 ns at 8 uA of master current, so
       settling to 0.25 LSB takes about 40 ns and 0.7 LSB is left after one period.
     - blocks input_settling, conversion_random, conversion_sine
     - The reviewer proposes I_B = 24 uA with 16 uA extra through M1 and a simpler OTA
       (about 2.0 mW, settling 19 to 23 ns, delay spread about 2 ns), and judges the
       0.8 ns spread out of reach within 2.0 mW. Not built.
     - input_step, random, sine

Review of the changed comparator
--------------------------------

The comparator's redesign (auto-zeroed preamplifier, sampled reference, NMOS latch with a
switched tail fired by a new phase phid after an iref-biased ramp, trtol=1 on every
simulation) goes beyond the amended plan in its latch tail, its phases and the simulator
option. One reviewer who had no part in it read the specification, the plan and the change
alone, and ran one comparator and the clock driver with replica bias lines in ngspice at
corners and crossings. Its trip points are from its own bench, not the project's. None of
K1 to K5 is mended yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The sampling switches leave nr 44 to 112 mV under in, and the error follows
       VDD - VT. Nominal trip points run from -1.05 uA (ff, 105 C, 1.89 V) to +0.75 uA
       (ss, -40 C, 1.71 V), past the 0.6 uA rule for systematic threshold error. The dummy
       on nb cancels it at tt only.
     - blocks the conversion rows at corners and crossings
     - Reference from a matched replica inverter with identical switches, switch phases
       that line up, more capacitance on nr.
     - comparator_trip at every corner and crossing, nominal devices, \|trip\| within 0.2 uA
   * - K2
     - The NMOS input pair's gates sit at 0.57 to 0.66 V, so at ss, -40 C on and op move by
       about 3 mV during T_int and the latch's own mismatch decides (about 0.36 uA sigma
       there, against 0.12 uA). The 30-sample figure was taken at tt only.
     - costs margin
     - A PMOS input pair or a level shift, or an iref-biased tail on the unused vbl port.
     - comparator_trip with 30 samples at ss, -40 C and at ff, 105 C
   * - K3
     - The decision depends on the simulator's settings (trtol=1 against 7 moves the tt trip
       by 0.1 uA), and the latch was slowed to suit the simulator. trtol=1 also costs CI
       time (doc/ci_time.rst).
     - costs margin
     - Default trtol with a short step only around the decision, and a fast tail again.
     - comparator_trip with a 20 ps step against the benches' settings
   * - K4
     - The preamplifier resets in to 0.65 V (sf, -40 C, 1.71 V) and 0.71 V (ss, -40 C),
       below the 0.7 V the NMOS copy needs, so the copy leaves saturation at the sampling
       instant.
     - costs margin
     - Preamplifier trip at 0.85 V or more at every corner (stronger PMOS, or a level
       shift).
     - headroom bench, in[k] at reset, every corner and crossing
   * - K5
     - The 15 clamp devices put about 2 pF on vcp, and on release the comparators far from
       their thresholds kick vcp by about 80 mV inside T_int, so threshold error depends on
       the code.
     - costs margin
     - Clamps on their own replica bias line, well decoupled, and narrower.
     - whole-circuit run probing vcp, vcn and gn during T_int at codes 1, 8 and 15

K5 was run as its row asks, with a deck of the model bench's windows at trim 8 (tt, run by
hand, schematic with the array extracted at commit 96b5422). vcp rises by about 130 mV inside T_int at code 1, but holding vcp
and vcn with ideal sources, or adding 4 pF to each, left threshold 1 where it was (1.21 uA
against 0.80 uA from the DC sweep). The code-dependent error came from the array's drawn
tracks instead, and is mended in the layout (design notes, Mirror array layout). The kick
on vcp stays as a margin item, since it moves no threshold by a whole 0.2 uA step.

The same reviewer reads the silent comparators 1 and 8 of the whole-circuit decision bench
at ss as offset and an unsettled input adding up: the trip sits +0.6 to +0.75 uA off at ss,
cold (K1), the input path leaves the 1 uA overdrive as a ripple at low master current, and
the weak input pair (K2) lets a fixed asymmetry decide.

Review of the second circuit
----------------------------

The second circuit (commit a32717d) was read as a designer reads it, from its changed
leaves, benches, sign-off configuration and pending list to the design notes and the CI
time notes. Its input_step and power benches were run again at tt and ss, and the
waveforms of the full-scale step (x, d, gn and three comparator inputs) were read. The
findings V1 to V9 changed the plan. One more reviewer, who had no part in that amendment,
then read the specification, the amended plan and the circuit, ran single-device decks and
the project's benches from a copy (power, gate_loop, input_step, and the array bench with
I_B = 24 uA), and reported W1 to W5, after which the plan was fixed again. No requirement
was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The trim bench hands its 25 C untrimmed run from one run to the next through a
       locked folder found by the deck's digest. That is a cache between runs, which no
       bench may keep.
     - breaks a rule of the benches
     - The locked trim row has no ``at`` key. One run per corner simulates the 25 C trim
       and the three temperatures, and no run is shared.
     - trim bench (trim_full_scale)
   * - V2
     - Every simulation carries trtol=1 because the latch fires from an imbalance within
       the solver's error. At the default tolerance 6 ramp conversions differ at tt and 52
       at ss (31 code errors). On silicon, noise would decide such a latch, and the option
       costs about 60% more CPU time.
     - blocks CI time, hides a comparator without margin
     - Gain ahead of the latch, at least 20 mV of imbalance at 0.2 uA at ss, cold, and the
       same decisions at the default tolerance, at trtol=1 and with a 20 ps step, so no
       trtol option is needed. Mended by the comparator's redesign (current work).
     - comparator_trip at the three settings and every corner, decision bench,
       conversion_ramp at ss
   * - V3
     - conversion_ramp fails at ss with 8 code errors, where the first circuit's schematic
       passed. Thresholds 1 to 7 sit 0.8 to 1.0 uA high. The comparator trips at +0.59 uA
       at ss and -0.53 uA at ff because of the sampled reference's switches (K1), in[k]
       resets to 0.65 to 0.71 V where the copy needs 0.7 V (K4), and the gain is about 3%
       low at ss.
     - blocks conversion_ramp, decision_time
     - Reference from a matched half with the same switches, and a reset level of at least
       0.85 V. Mended by the comparator's redesign and the decision bench change (current
       work).
     - comparator_trip at the three settings and every corner, decision bench,
       conversion_ramp at ss
   * - V4
     - At tt the column needs about 13 ns to deliver a full-scale step (x moves 37 mV with a
       time constant near 2.7 ns). gn then slews 211 mV at 16 to 17 V/us (120 uA into about
       7 pF) for about 12 ns. The comparator inputs then drift by 0.5 uA over 260 ns while
       the servo brings x back by 24 mV. About 0.2 uA of that is column charge, and the
       rest comes from the output conductance of the uncascoded 40 uA of sources at x.
     - blocks conversion_sine, conversion_random, input_settling
     - Slew current without standing current, a higher Vov at smaller area or a larger I_B
       for the gate line, high-impedance sources at x, a drift budget of 0.1 uA and a power
       budget of 2.3 mW. Mended by the input path's rework (next).
     - input_step, drift from 30 to 300 ns after the step as a project row
   * - V5
     - The decision bench switched its input half a period before the sampling edge. With
       the input path's 7 to 11 ns delay at 2 to 8 uA, comparators 1 and 8 never saw their
       overdrive at ss and ff, so the row gave no figure at any corner and measured the
       input path.
     - row measured the wrong thing
     - The input changes 1 ns after each sampling edge and still alternates. The input path
       is judged by conversion_random, conversion_sine and input_settling. Mended by the
       comparator's redesign and the decision bench change (current work).
     - comparator_trip at the three settings and every corner, decision bench at three
       corners, conversion_ramp at ss
   * - V6
     - The input path's common offset under mismatch is about 1.25 uA (1 sigma, I2). The
       ramp's eight mismatch samples give 0 to 69 code errors while their DNL passes, so
       most dies would convert wrongly before the trim, which sets full scale only.
     - costs yield
     - Common offset of at most 0.3 uA (1 sigma) from fewer termination units and a larger
       OTA pair. Mended by the input path's rework (next).
     - project row on the input path's offset with 8 samples, code errors of the ramp's
       samples recorded
   * - V7
     - The sequencer's clock runs outside test mode. The flow estimates 0.46 to 0.66 mW,
       42% of it in the clock tree, and the power row (1.84 mW) leaves it out.
     - costs margin on power
     - The sequencer's clock is stopped outside test mode, and the power figure states the
       sequencer's share. Mended by the CI and logic rework (later).
     - flow power report with test low, power row
   * - V8
     - The flow times code[3:0] with assumed input delays (3.0 ns max, 0.3 ns min), while
       the encoder's clock-to-output, simulated for the datasheet, is not used.
     - costs margin on logic timing
     - Input delays from the clock-to-output run at ss and ff. Mended by the CI and logic
       rework (later).
     - logic_flow bench
   * - V9
     - CI took 110 of its 120 minutes on 8 cores (695 CPU-minutes), so the next added run
       breaks the landing. A whole-circuit run spends 1.5 CPU-minutes before its first
       conversion and 6 s on each conversion. The model fault reruns the model bench at
       every corner (69 CPU-minutes) and ends the run.
     - blocks every landing
     - At most 60 minutes and 350 CPU-minutes on 8 cores, from the default tolerance (V2),
       KLU, a cheaper encoder and a cheaper model fault row. Mended by the CI and logic
       rework (later).
     - CI wall time, per-bench CPU table
   * - W1
     - I_B costs about 34 uW per uA at tt, not 18. The power bench gives 1.84 mW at 8 uA
       and 2.39 mW at 24 uA. The matched half adds about 7 uA per comparator at tt
       (0.19 mW), so I_B = 24 uA with it reaches about 2.58 mW, over the 2.5 mW limit.
     - blocks power if I_B goes to 24 uA
     - I_B is priced at 34 uW per uA, and the matched half and any level shift are in the
       power budget. Power is sought in the active diode (OTA and feed 0.59 mW) and in the
       extra current through M1 (0.115 mW). Mended by the input path's rework (next).
     - power bench with the current of each branch after every change
   * - W2
     - With I_B = 24 uA and today's legs (16/2 bias legs, cascodes sized at 1 uA/um for
       8 uA), the legs leave saturation (leg 15's ceiling is 0.67 V at ss, cold).
       Thresholds 1 and 15 move to -1.80 and 28.02 uA at tt (-2.97 and 26.83 uA at ss),
       systematic DNL reaches 0.19 to 0.22 LSB, and the array's worst mismatch DNL goes
       from 0.41 to 0.48 LSB.
     - blocks conversion_ramp, conversion_sine, dnl_mismatch if I_B is raised alone
     - Bias legs and leg cascodes scale with I_B, the mismatch table is redone, and the
       area of the copies is settled on paper first. Mended by the input path's rework
       (next).
     - array bench, nominal at three corners and with 8 samples, dnl_mismatch
   * - W3
     - A copy at twice today's Vov with vcn raised 0.2 to 0.3 V needs in[k] at 0.96 to
       0.98 V at ss, 105 C, 1.71 V (0.67 V at ss, cold), above the 0.85 V reset level. A
       check at ss, cold alone would pass it.
     - caps the Vov lever
     - ss, 105 C, 1.71 V is the binding case for copy and cascode. Vov stays at most about
       1.4 times today's, with vcn raised 0.1 V. Mended by the input path's rework (next).
     - make headroom at corners and crossings, VDS - VDSAT of copy 15 and its cascode at
       the sampling instant
   * - W4
     - The CI budget recounted with the default tolerance, KLU and the model fault at one
       corner still comes to about 415 CPU-minutes against 350. The trim row's four decks
       in one run take 30 to 34 minutes with trtol=1, near the bench's 60-minute time-out
       on a slower host.
     - blocks the CI budget
     - A leaner encoder that is never left out of a conversion row, the model's parameters
       from a short bench whose figures are rows the model fault moves, and command-bench
       time-outs that hold on a host half as fast. Mended by the CI and logic rework
       (later).
     - CI wall time, per-bench CPU table
   * - W5
     - The trim row picks n from a 0.2 uA ramp, but the datasheet's procedure reads T_15
       from the sequencer's table in 0.5 uA steps (two trim steps), and at tt the
       sequencer reads up to 0.54 uA away from the ramp. The row's 0.25 LSB at ss, -40 C
       can be 0.375 to 0.5 LSB for the code that production picks.
     - figure optimistic
     - The row's figure is the worst over n - 2 to n + 2 around the best code, and
       testmode is run once at ss and ff outside CI. Mended in the trim bench.
     - trim bench (trim_full_scale) at every corner, testmode at ss and ff recorded

Review of the matched-half comparator
-------------------------------------

The comparator was rebuilt around a matched half (a common-source preamplifier per half,
reset as a diode, a double-tail latch fired by phid, a load line vbl of its own). One
reviewer who had no part in it read the specification, the plan and the change alone, and
ran comparator 8 on the array's cascodes with ideal currents in ngspice at the corners and
crossings (schematic). The comparator was then amended (C rows), and one more reviewer read
the amended change (D rows). The version of commit fcda2d9, with its latch slowed further,
is the comparator on main since the commit that removed trtol (design notes, Comparator
with a matched half). D1 (the clamps' memory) stays open in signoff/pending
(comparator_memory).

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - After a conversion at -17 uA the input sits on its clamp at 0.34 V (ss, -40 C) and
       reaches only 0.874 V of its 1.02 V reset level by the next sampling edge, so a
       following +1 uA is decided wrongly. The next trip moves by 1.55 to more than 2.5 uA
       after -17 uA, and by 0.3 to 1.75 uA after 4 uA. Fifteen comparators give 24 and 27
       code errors in the 13/100 sine with ideal inputs at tt and ss. The reset time
       constant is 6 to 11 ns against 12.5 ns.
     - blocks conversion_sine and conversion_random
     - 8 uA per preamplifier half. The clamps sit on two lines of their own (vcl, vch)
       made by replicas of the preamplifier and of the clamps, so each clamp knee lies
       0.1 V under or 0.15 V over the reset level at every corner. Two switches gated by on
       and op close the loop again once the latch has decided. After two conversions at
       -31 to +29 uA the trip stays within 0.05 uA of its value at tt, ss and ff.
     - memory runs of comparator 8 recorded in the design notes; conversion_random and
       conversion_sine on the whole circuit
   * - C2
     - Trip sigma over 30 samples is 0.162 uA at tt and 0.236 uA at ff, 105 C, against
       0.12 uA. The gain ahead of the latch is lowest at ff.
     - costs margin on dnl_mismatch
     - Long PMOS loads on a high-VSG line (their current mismatch had moved the reset
       level), a longer T_int, and the offset measured again with the final circuit.
     - make comparator30 (tt, ss, ff), recorded in the design notes
   * - C3
     - A full-scale column step moves vcn by 85 to 109 mV and vcp by 68 to 117 mV at tt,
       because the clamps let in reach 0.34 V and 1.42 V, outside the cascodes'
       saturation.
     - costs margin
     - The clamps no longer sit on vcn and vcp, and in stays within about 0.3 V of its
       reset level.
     - memory runs; conversion_random on the whole circuit
   * - C4
     - At ss, 105 C, 1.71 V the input pair, still on while phi is high, pulls the high
       latch node down to 0.68 to 0.85 V after a decision, q and qb both sit low until
       reset, and about 10 uA flows per comparator.
     - costs margin
     - The input pair's tail runs through two series devices gated by on and op, so it is
       cut as soon as the latch leans, and no current flows after the decision.
     - comparator_decision and decision at every corner
   * - C5
     - Comments gave the switch resistance, the minimum reset level and the input pair's
       tail current wrongly, and the SR latch starts metastable until the first decision.
     - cosmetic
     - Comments corrected. The first conversion after power-up is not valid (datasheet).
     - none needed
   * - D1
     - At ff, 105 C, 1.89 V the PMOS clamps leak 0.3 to 0.5 uA at the reset level, so their
       threshold mismatch acts through an exponential. Sigma over 16 samples is 0.253 uA,
       and 0.090 uA with the clamps tied off.
     - blocks the 0.12 uA budget
     - Knees about 0.2 V from the reset level and longer clamps (commit fcda2d9): 0.099 uA
       at tt and 0.135 uA at ff over 16 samples, still over at ff.
     - make comparator30
   * - D2
     - At ss, 105 C, 1.71 V the trip moves by +0.25 and -0.15 uA after -31 and +29 uA,
       because the preamplifier runs at 5.3 to 6 uA instead of 8 uA (D3).
     - costs margin
     - Open. With the knees of D1 the memory grows to 0.8 uA at that crossing.
     - memory runs in the design notes
   * - D3
     - vbl sits 62 to 104 mV above ground at 1.71 V, so its sink is in triode, and the W = 4
       loads differ in threshold from the W = 1 diode. The loads carry 5.3 to 6.5 uA.
     - costs margin
     - vbl unit W/L = 2/4 and loads of four such units (commit fcda2d9).
     - operating point at the corners and crossings
   * - D4
     - The vcl feed is in triode at every corner (VDS 0.11 to 0.5 V) and the replica
       currents are not the ratios the comments give.
     - costs margin
     - vcl fed from a low-overdrive line vbk, and XMhc's current counted in vh (commit
       fcda2d9).
     - operating point at the corners and crossings
   * - D5
     - Fifteen comparators at ss, 105 C move vcl by 12 mV, vch by 19 mV and vbl by 24 mV,
       and comparator 8's trip after a 32 uA column moves from +0.15 to +0.25 uA.
     - costs margin
     - Open: more decoupling or lower line impedance.
     - kick runs of fifteen comparators
   * - D6
     - At ff, 105 C one trip-bench decision of 141 differs between a 1 ns and a 20 ps
       maximum step, which moves the trip by 0.02 uA.
     - cosmetic
     - Recorded. In the whole circuit the step dependence is larger (design notes).
     - comparator_trip at three settings
   * - D7
     - Fifteen comparators draw about 190 uA of static preamplifier current at tt, and the
       new bias branches 18 uA, against the plan's 150 uA line.
     - costs margin on power
     - Open. A vh replica at a lower current would save 13 uA.
     - power bench
   * - D8
     - A comment gave the reset switch as about 10 kohm at ss, -40 C. It is about
       365 kohm at the reset level, which the loop tolerates.
     - cosmetic
     - Comment corrected (commit fcda2d9).
     - none needed

Review of the input path's design point
---------------------------------------

The input path's time budget (doc/input_budget.rst) proposes a design point on paper: I_B
= 24 uA, copies at W/L = 7/4, a class-AB gate-line driver, cascoded sources at x and
preamplifier halves at 4 uA. One reviewer read the specification, the plan and that note
alone, ran nothing and worked by hand. The point does not yet meet its budgets. Nothing of
it is built, and the next design point must answer P1 to P13 before it is simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 38 14 24 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Thresholds are absolute currents, so the copies' VT mismatch goes as sqrt(I)/L and
       does not fall with the smaller 7/4 copy. At I_B = 24 uA the copy sigma rises 1.67
       times at threshold 1 and 1.2 times at threshold 15, and the cancel legs at three times
       the width only by sqrt(3). The worst DNL sample is estimated at 0.57 to 0.62
       LSB from the second circuit's 0.4985 (0.40 with the matched-half comparator).
     - blocks dnl_mismatch
     - cancel legs and the standing leg at about nine times the area, longer copies traded
       openly against their transit frequency, a mismatch table at 24 uA
     - dnl_mismatch, array mismatch samples
   * - P2
     - The copy's Vov of 0.474 V at 56 uA sits exactly at W3's limit, with the reset level
       guaranteed only to 0.85 V. Trim 31, the ramp's top and the gate loop's 40 uA (64 uA of
       master current, Vov 0.507 V) go past it, and the copy's cascode is not resized.
     - blocks conversion_ramp at ss, 105 C and the trim row at high codes
     - budget the stack at 64 uA (10/4 gives 0.424 V there), or a wider cascode with the
       reset at 0.9 V or more at every corner
     - DC stack sweep to 64 uA at ss, 105 C, 1.71 V; conversion_ramp; trim
   * - P3
     - With L fixed the transit frequency at I_min rises 2.07 times, not 3.6, so the loop's
       time constant is about 4.6 ns. Slewing is 3.7 to 4.4 ns scaled from the measured swing
       and the device part of the gate line. Settling to 0.5 uA takes about 4 time constants,
       not 2, so the note's own sum gives about 22 ns at tt and 24 ns at ss.
     - settling budget unproven
     - rebuild the estimate from the measured 20.1 and 22.1 ns at I_B = 24 uA with the slew
       and transit-frequency changes, ss apart
     - input_settling, conversion_random
   * - P4
     - Small steps and the final settling see only the class-AB driver's standing current, a
       quarter of today's, so its gm is a half to a quarter and the loop is slower where gn
       dominates. The 0.92 ns spread was measured with the 120 uA OTA, and the note's delay
       law predicts 1.52 ns where 0.92 ns was measured.
     - delay-spread budget unproven
     - size the driver's standing gm for the crossover, name the dominant node, refit the law
       at 24 uA
     - input_delay_spread, conversion_sine
   * - P5
     - A push-pull output with a set quiescent current stacks VSG + VGS + Vsat, about 1.98 V
       at ss, -40 C against 1.71 V, so the quiescent current collapses there and rises
       several times at ff, 105 C, 1.89 V.
     - gate loop margin and spread at ss cold
     - an adaptive-tail OTA or a class-AB stage without the stack, quiescent current reported
       at every corner and crossing
     - gate_loop at the crossings
   * - P6
     - The gate loop's row is at 24 and 64 uA of master current. At equal driver gm the
       smaller gate line raises the crossover 1.43 times and the margin falls to about 53
       degrees, from 62.5 at ss today.
     - blocks gate_loop_margin
     - design for 60 degrees at 64 uA at ff, -40 C first
     - gate_loop at 0 and 40 uA, every corner
   * - P7
     - A 12 uA termination feed cannot take the full-scale imbalance of up to 32 uA while gn
       slews, so the diode cuts off on one edge and d slews, the master's cascode leaves
       saturation, and on the other edge d's swing eats into M1's 0.41 V.
     - settling, M1 saturation
     - keep the feed at 40 uA or more (+0.05 mW), or a driver boost that covers d
     - input_step, d and the master cascode probed
   * - P8
     - M1's current is misstated. With the extra current on x it carries 56 to 88 uA, and its
       gate falls about 11 mV at ss, -40 C. With the extra current off x it carries 24 to 56
       uA, the column's time constant grows to 3.5 ns and x's full-scale step to about 44 mV
       at tt and near 50 mV at ss, 105 C.
     - settling, column_swing
     - choose one option and keep M1 at 40 uA or more at zero input
     - input_step, colswing, headroom
   * - P9
     - Cascoding the sources at x leaves 0.35 V for two PMOS devices, and the standing leg,
       not scaled to 24 uA, needs about 0.2 V alone at ss cold. Taking the extra current off
       x leaves the 24 uA leg's 150 kohm, 0.16 uA of drift on its own.
     - drift budget
     - feed I_B at d through a cascoded source (0.76 V there at 1.71 V), or a stack at x that
       fits 0.35 V at ss, -40 C
     - input_step drift at tt and ss, 105 C
   * - P10
     - The common offset grows with I_B: the master's and the standing leg's share rise to
       about 0.15 uA (1 sigma), and their drift over the corners triples.
     - common-offset budget, trim_full_scale
     - carry the I_B share into the common-offset change, standing leg and bias master
       matched to the cancel legs
     - common offset in the mismatch samples, trim
   * - P11
     - A 4 uA preamplifier and the larger leg cascodes on in[k] cut the latch's starting
       imbalance, raise the current-referred offset and slow the reset, and the matched half
       must follow the new capacitance (0.01 to 0.04 uA per fF).
     - decision_time, comparator sigma, DNL
     - keep 8 uA per half until the imbalance and sigma are rerun, and size the matched half
       to the extracted in[k]
     - comparator_trip, comparator30, decision_time
   * - P12
     - A class-AB or adaptive-bias driver is self-biased, and on power-up or test exit each
       leg still sources up to 56.75 uA against the +34 uA clamp.
     - start-up
     - a start-up case for the new driver (supply ramp at ss, -40 C and ff, 105 C, late iref)
       and the invalid-conversion count after test exit rederived
     - startup, testmode
   * - P13
     - The 2.17 mW rests on the least certain saving (P11); without it the point reads 2.39
       mW, over the 2.3 mW budget, and P7 adds 0.065 mW.
     - power budget
     - carry the point at 2.39 mW and name 0.1 mW of real savings
     - power

Found sound by the same reviewer: the power arithmetic and the 34 uW per uA price, the Vov
figures, the column stage (11.2 ns), the delay law's fit to today's two delays, the column's
share of the drift (0.096 uA at its peak), the difference-current range at in[k] (-39.1 to
+32.75 uA, inside the clamps), the narrower master current range (24 to 56 uA, 64 uA with
the gate loop's row), the PMOS legs' ceilings, the master's stack, the auxiliary servo at
0.5 us and M1's saturation at 1.71 V.

Review of the slower servo
--------------------------

We proposed a slower x servo (input pair at W/L = 1/4, crossover near 0.25 MHz), its 17 pF
moved to a MIM capacitor to ground so that g1 starts low at power-up, and the vbp line's
diode at four units so that the line comes up faster. The aim was the up step at ss,
105 C, 1.71 V, where x moves 50 mV and the column's charge moved every comparator input by
about 0.5 uA while the servo brought it back (input_step, 109.1 ns of settling). One
reviewer read the specification, the plan and the change alone, and ran small decks of its
own (the pair's operating point, the MIM device, the vbp line, a behavioural model of x).
The change was not built. In scratch whole-circuit runs (schematic blocks with the array
extracted) it took the step at ss, 105 C to 44.6 ns
and the three corners to 31.1, 29.6 and 36.1 ns, but the pseudo-random run gave 5 code
errors at tt and 9 at ss, 105 C against 5 and 10 before (design notes, Drift after a
full-scale step), and R2 to R4 below weigh against it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 14 24 18

   * - ID
     - Failing case
     - Severity
     - Fix or disposition
     - Covered by
   * - R1
     - The change's own figures miss the 20 ns settling budget (36.6 and 45.1 ns at ss,
       105 C), and the note's "four times slower" belonged to an earlier variant; the
       reviewed pair halves the gm (59 to 26 uS at tt).
     - blocks a row
     - the change does not close input_settling; not built
     - input_step at the corners and crossings
   * - R2
     - In a behavioural model of x (90 kohm of sources, 2 pF, 250 ohm), a slower servo
       leaves the sources' conductance error standing longer while the column's returning
       charge, which partly cancels it, shrinks: the error after an up step at ss, 105 C
       grows from -0.24 / -0.10 / -0.01 uA to -0.42 / -0.30 / -0.12 uA at 30 ns / 300 ns /
       1 us, and the rms error of a random sequence from 0.085 to 0.136 uA.
     - blocks a row (input_drift, conversion_random)
     - raise the output resistance of the 32 uA extra source and the 8 uA standing source
       at x, and keep the servo's speed; not built
     - input_step drift, conversion_random at ss, 105 C
   * - R3
     - The long pair leaves the tail 32 mV over its saturation voltage at ss, 105 C, 1.71 V
       (320 mV before), and 2 mV with x 50 mV low after a down step.
     - costs margin
     - a variant at 8 uA of tail with a 1/2 pair keeps today's overdrive (rgc_loop 90.5 and
       90.9 degrees at tt and ss, start-up decks at ss in place); not built
     - operating point at ss, 105 C with x 50 mV low
   * - R4
     - Half the gm doubles the amplifier's offset at x (4.5 to 8.8 mV, 1 sigma), a common
       current error of 0.049 to 0.098 uA through the sources' conductance.
     - costs margin
     - as R2
     - input_offset samples
   * - R5
     - On entering test mode with 32 uA on the column x steps 37 mV and, with the slower
       servo, still carries 0.08 uA of error 1 us later (0.01 uA before).
     - costs margin
     - the sequencer's wait after the column switch opens to be checked against it
     - testmode entered with 32 uA on the column
   * - R6
     - vbp settles 0.95 us after iref with four units (3.6 us with one), not "well under a
       microsecond" as the comment said.
     - cosmetic
     - comment reworded in the variant
     - startup
   * - R7
     - The MIM array gives 16.4 pF, about 8,600 um2 of metal 3 and 4, against about
       2,000 um2 of gate for the MOS capacitor.
     - cosmetic
     - area weighed against the gain, which was small
     - none

The same reviewer found no latch at power-up with g1 at 0 V (x starts under xref, so the
amplifier always drives g1 up), the servo heavily damped with the column (Q near 0.07), no
slewing on a full-scale step (about 1 uA needed against 8 uA), and the vbp line's levels and
ratios unchanged with half the diode's threshold spread.
