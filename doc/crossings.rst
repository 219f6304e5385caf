Crossings
=========

Each block's shortest bench was to be run once, outside CI, at four crossings: ss at 105 C
and 1.71 V, ff at -40 C and 1.71 V, and passives against transistors (ss devices with low
resistance and capacitance at -40 C and 1.71 V, ff devices with high at 105 C and 1.89 V).
crossings/rhiqcol.toml adds these corners to the sign-off configuration, so that
`signoff sim crossings/rhiqcol.toml BENCH --corner NAME --samples 0` runs any bench there.
All figures are from the schematic blocks with the extracted array, except where a line
says schematic array, made here on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 16 14 26 44

   * - Block
     - Bench
     - Crossing
     - Figure
   * - test_dac (master loop)
     - dac_loop
     - ss, 105 C, 1.71 V
     - 86.9 deg, crossover 17.7 MHz, loop gain 15.5 dB
   * -
     -
     - ff, -40 C, 1.71 V
     - 69.8 deg, 35.7 MHz, 36.3 dB
   * -
     -
     - ss, low RC, -40 C, 1.71 V
     - 71.3 deg, 34.7 MHz, 27.5 dB
   * -
     -
     - ff, high RC, 105 C, 1.89 V
     - 81.8 deg, 11.9 MHz, 43.1 dB
   * - rgc_input (gate loop)
     - gate_loop
     - ss, 105 C, 1.71 V
     - 69.5 deg at 0 uA, 57.3 deg at 40 uA: under the loop's own 60 deg budget (schematic
       array, before the comparator's merge)
   * -
     -
     - ff, -40 C, 1.71 V
     - 69.9 deg (schematic array, before the comparator's merge)
   * - rgc_input (settling)
     - input_step
     - ss, 105 C, 1.71 V
     - 38.1 ns settling, 3.65 ns delay spread (schematic array)
   * -
     -
     - ff, -40 C, 1.71 V
     - 36.6 ns, 4.24 ns (schematic array)
   * - rgc_input (settling, drift)
     - input_step, with drift_ua
     - ss, 105 C, 1.71 V
     - 109.1 ns up and 55.1 ns down, 4.96 ns delay spread, 2.12 uA of drift (matched-half
       comparator, 2026-12-27)
   * -
     -
     - ff, -40 C, 1.71 V
     - 42.6 ns up and 32.6 ns down, 4.48 ns, 1.23 uA (matched-half comparator, 2026-12-27)
   * - whole circuit (pseudo-random input)
     - random
     - ss, 105 C, 1.71 V
     - 10 code errors in 100 (matched-half comparator, 2026-12-27)
   * -
     -
     - ff, -40 C, 1.71 V
     - 5 code errors in 100 (matched-half comparator, 2026-12-27)
   * - rgc_input (power-up)
     - startup
     - ss, 105 C, 1.71 V and ff, -40 C, 1.71 V
     - 0 levels off at both (schematic array)
   * - rgc_input (headroom)
     - headroom (make headroom)
     - ss, 105 C, 1.71 V
     - M1 24 mV over its saturation voltage at full scale (doc/headroom.rst)

   * - rgc_input (RGC loop)
     - rgc_loop
     - each of the four crossings
     - 90.8 deg (ss, 105 C), 90.0 deg (ff, -40 C), 90.4 deg (ss, low RC), 89.7 deg (ff,
       high RC); crossover 0.49 to 0.72 MHz
   * - rgc_input (gate loop)
     - gate_loop
     - ss, low RC, -40 C, 1.71 V
     - 73.8 deg at 0 uA, 63.7 deg at 40 uA
   * -
     -
     - ff, high RC, 105 C, 1.89 V
     - 74.6 deg at 0 uA, 67.8 deg at 40 uA
   * - comparator (trip point)
     - comparator_trip
     - ss, 105 C, 1.71 V
     - -0.01 uA from its ideal 15 uA
   * -
     -
     - ff, -40 C, 1.71 V
     - +0.01 uA
   * -
     -
     - ss, low RC, -40 C, 1.71 V
     - +0.01 uA
   * -
     -
     - ff, high RC, 105 C, 1.89 V
     - -0.01 uA
   * - comparator (decision at 1 uA)
     - comparator_decision
     - ss, 105 C, 1.71 V
     - 5.78 and 6.36 ns: over the comparator's own 6 ns budget
   * -
     -
     - ff, -40 C, 1.71 V
     - 3.82 and 4.37 ns
   * -
     -
     - ss, low RC, -40 C, 1.71 V
     - 5.25 and 5.80 ns
   * -
     -
     - ff, high RC, 105 C, 1.89 V
     - 4.43 and 4.96 ns

The comparator rows are from the comparator with a matched half (the commit that brings it
to main, 2026-12-26). At the corners the same benches give -0.01, +0.01 and -0.01 uA at tt,
ss and ff. The other rows above are on commit 1d82bf6 of the project's own benches, with
the extracted array.

The rows dated 2026-12-27 are scratch runs of the committed input_step and random decks
on the circuit of main, with the crossing's model files, temperature and supply put into
the deck that signoff writes for tt, schematic blocks with the extracted array. At ss,
105 C the up step is the slowest anywhere. x sits at 1.21 V, moves 50 mV on the step and
comes back over about 300 ns, and the column's charge alone moves every comparator input
by about 0.5 uA in that time. A servo four times slower (design notes, Drift after a
full-scale step) gave 36.6 ns up and 44.1 ns down there, but it missed the start-up row at
ss, -40 C, so it is not built.

Not run at the crossings yet: the passives-against-transistors crossings for the input
step, start-up and headroom benches, the clock driver and encoder (decision), and the array
bench, which lives in signoff/mirror_array.toml and so is not reached through
crossings/rhiqcol.toml. The gate loop's 57 deg at ss, 105 C is under its own budget, and
the comparator's 6.36 ns at ss, 105 C is over its own. Both stand in signoff/pending
(gate_loop_crossing, comparator_crossings).
