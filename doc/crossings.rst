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
     - +0.19 uA from its ideal 15 uA
   * -
     -
     - ff, -40 C, 1.71 V
     - +0.39 uA
   * -
     -
     - ss, low RC, -40 C, 1.71 V
     - +0.59 uA: t goes back and forth between 15.58 and 15.60 uA, which the bench's post
       refuses as not monotonic, so the figure is the middle of that band
   * -
     -
     - ff, high RC, 105 C, 1.89 V
     - -0.53 uA

The comparator_trip runs of 2026-12-25 also gave -0.09 uA at tt_025C_1v80, -0.53 uA at
ff_105C_1v89 and the same band as at the low-RC crossing (+0.59 uA) at ss_n40C_1v71. These
runs and the RGC and gate-loop ones above are on commit 1d82bf6 of the project's own
benches, with the extracted array.

Not run at the crossings yet: the passives-against-transistors crossings for the input
step, start-up and headroom benches, the comparator's decision (comparator_decision), the
clock driver and encoder (decision), and the array bench, which lives in
signoff/mirror_array.toml and so is not reached through crossings/rhiqcol.toml. The
project's comparator_trip bench keeps the nominal trip within 0.6 uA at every corner and
crossing run, at most +0.59 uA at ss and -40 C and -0.53 uA at ff and 105 C, close to a
reviewer's own bench (+0.75 and -1.05 uA, design review K1). The gate loop's 57 deg at ss,
105 C is under its own budget. Both stand in signoff/pending (gate_loop_crossing,
comparator_crossings).
