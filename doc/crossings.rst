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
   * - rgc_input (power-up)
     - startup
     - ss, 105 C, 1.71 V and ff, -40 C, 1.71 V
     - 0 levels off at both (schematic array)
   * - rgc_input (headroom)
     - headroom (make headroom)
     - ss, 105 C, 1.71 V
     - M1 24 mV over its saturation voltage at full scale (doc/headroom.rst)

Not run at the crossings yet: the passives-against-transistors crossings for every block
but the test DAC master, the comparator (comparator_trip, comparator_decision), the clock
driver and encoder (decision), ref_bias (headroom at those two), and the array (array
bench). A reviewer's own one-comparator bench, not the project's, put the comparator's
nominal trip at -1.05 uA at ff, 105 C, 1.89 V and +0.75 uA at ss, -40 C, 1.71 V (design
review K1), past the 0.6 uA rule, so the comparator does not hold at every crossing. The
gate loop's 57 deg at ss, 105 C is under its own budget. Both stand in signoff/pending
(gate_loop_crossing, comparator_crossings).
