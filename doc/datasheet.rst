rhiqcol datasheet
=================

rhiqcol is a 4-bit current-mode flash quantizer for one column of a line-scan image
sensor, built from SKY130 nfet_01v8 and pfet_01v8 transistors. It sinks a column current
of 0 to 32 uA and returns a registered binary code on d[3:0] at 40 MS/s. The LSB is 2 uA
and threshold k sits at (k - 0.5) x 2 uA. A regulated-cascode input holds the column node
nearly still, so the long column line is hardly charged or discharged. A cascode mirror copies the input
to fifteen clocked current comparators, each of which sees only the difference between its
copy and its own threshold. A 5-bit pin trim scales all thresholds together, and a 7-bit
test DAC lets an on-chip sequencer measure every threshold without the pixels.

Block diagram
-------------

::

   col --[column switch]--+-- x --[M1, regulated cascode]-- d --[active diode]-- gn
          [park clamp]    |                                             |
   test, dac[6:0] --> [test DAC, 0.5 uA units]                          |
                                                                        v
   iref --> [ref_bias] --> bias and cascode lines,     [mirror array, drawn]
                           x and d references          NMOS master and 15 copies of I_B + I_col
   trim[4:0] ------------------------------------->    PMOS legs of I_B + T_k, k = 1 to 15
                                                                        |
                                                        in[1] ... in[15], difference currents
                                                                        |
   clk --> [clock driver] -- phi, phid, ck -->          [comparator] x 15
                                                                        | t[15:1]
                                                        [encoder, bubble correction,
                                                         4 flip-flops] --> d[3:0]

T_k = (2k - 1) uA x (100 + n) / 116, where n is the trim code on trim[4:0]. I_B is the
8 uA standing bias that every copy carries and every leg cancels. Comparator k decides
t[k] = 1 when the column current exceeds T_k.

Pins
----

The quantizer (subcircuit rhiqcol in spice/rhiqcol.sp) has these ports, in the order of
the subcircuit. Currents are positive into the pin.

==========  =========  ======  ====================================================================
Pin         Direction  Domain  Description
==========  =========  ======  ====================================================================
vdda        supply     vdda    analog supply, 1.71 to 1.89 V
vddd        supply     vddd    logic supply (clock driver, latches, encoder, test DAC switches), same
                               voltage as vdda on its own rail
vss         supply     both    common ground
col         in         analog  column current, 0 to 32 uA sourced into the pin by the pixels, with
                               the pin held near 1.42 V
iref        in         analog  reference current, 16 uA into the pin, from which every bias is taken
clk         in         vddd    conversion clock, 40 MHz. The latches reset while it is low and
                               decide on its rising edge
trim4       in         vdda    trim code bit 4 (MSB, 16 feed units), static
trim3       in         vdda    trim code bit 3 (8 feed units), static
trim2       in         vdda    trim code bit 2 (4 feed units), static
trim1       in         vdda    trim code bit 1 (2 feed units), static
trim0       in         vdda    trim code bit 0 (1 feed unit), static
test        in         vddd    1 parks the column on its clamp, then opens the column switch and
                               enables the test DAC. 0 for normal conversion
dac6        in         vddd    test DAC bit 6 (MSB, 32 uA), ignored while test is 0
dac5        in         vddd    test DAC bit 5 (16 uA)
dac4        in         vddd    test DAC bit 4 (8 uA)
dac3        in         vddd    test DAC bit 3 (4 uA)
dac2        in         vddd    test DAC bit 2 (2 uA)
dac1        in         vddd    test DAC bit 1 (1 uA)
dac0        in         vddd    test DAC bit 0 (LSB, 0.5 uA)
d3          out        vddd    output code bit 3 (MSB), registered on the rising clock edge
d2          out        vddd    output code bit 2
d1          out        vddd    output code bit 1
d0          out        vddd    output code bit 0 (LSB)
==========  =========  ======  ====================================================================

The trim pins drive the gates of the trim feed switches in the mirror array directly, so
they must sit at vss or vdda. The sequencer (rtl/rhiqcol_sequencer.sv) is logic in the
vddd domain. It is synthesised, placed and routed by the kit's stock OpenROAD flow on the
sky130hd cells (doc/sequencer_flow.rst), and is not yet placed with the quantizer.

============  =========  ======  =================================================================
Pin           Direction  Domain  Description
============  =========  ======  =================================================================
clk           in         vddd    conversion clock, the quantizer's own clk
rst_n         in         vddd    asynchronous reset, active low
start         in         vddd    held high for a whole sequence, lowered to leave test mode
code[3:0]     in         vddd    the quantizer's output d[3:0]
test          out        vddd    to the quantizer's test pin
dac[6:0]      out        vddd    to the quantizer's dac pins, 0.5 uA per code
tdo           out        vddd    threshold table, one bit per clock, MSB first
done          out        vddd    high once the table is out, until start is lowered
============  =========  ======  =================================================================

Operating conditions
--------------------

The whole-circuit benches drive the quantizer as below, and the electrical figures are
known only for these conditions.

=====================  ==========================================================================
Condition              As simulated
=====================  ==========================================================================
supply                 vdda = vddd = 1.80 V (tt), 1.71 V (ss), 1.89 V (ff)
temperature            25 C (tt), -40 C (ss), 105 C (ff), and the trim row also at -40, 25 and
                       105 C at every corner
process                SKY130 tt, ss and ff, with the kit's resistor and capacitor corners high
                       at ss and low at ff
column                 0 to 32 uA sourced into col through 2 pF to ground and 250 ohm in series
                       (the ramp runs from -0.9 to 33 uA)
iref                   16 uA into the pin from an ideal current source
clk                    40 MHz, 0 V to the supply, 0.5 ns edges, 12.5 ns high, through 1 kohm
static pins            trim, test and dac tied to a rail through 1 kohm each, trim at n = 16
output load            50 fF from each of d3 to d0 to ground
=====================  ==========================================================================

The column node sits at 1.40 to 1.45 V over the corners (headroom bench), so the pixels
need their own supply above it. iref comes from an ideal current source in every bench.
Every threshold is scaled from it, so an error of iref on chip is a gain error, which the
trim takes out within its range.

Conversions are wrong for the first microseconds after power-up, while the 16 uA of iref
charges the bias and mirror gate lines. Wait 6 us after the supplies and iref reach their
values before using the codes. That is when the start-up bench judges the input path's
levels and the supply current after the supplies and iref have risen together over 2 us
(its other cases bring iref 2 us late, or the column current before the supplies), and
they were right at tt, ss and ff in the CI run of e711153 (input_startup, schematic, array
extracted). That bench holds the clock low: the wait with the clock running, and when the
first valid code comes, have not been measured.

Electrical characteristics
--------------------------

Every figure below is from the CI run of commit e711153 (``signoff run`` on
signoff/rhiqcol.toml and signoff/mirror_array.toml), whose circuit is that of this commit
and of the earlier CI run of bdf5810, which gave the same figures,
with the matched-half comparator, the default tolerance and the KLU solver.
In every whole-circuit row the mirror array is simulated extracted from its layout
(capacitance only) and the other blocks are schematics, marked "schematic, array
extracted". The array's own row is wholly extracted. The rows marked stretch gate nothing.
A row that is not met is open and stands, with its reason and the attempts made on it, in
the project's pending list. The model rows compare the real-number model with the transistors (model_thresholds) or
judge the model alone (model_enob), and say so in their view.

.. list-table::
   :header-rows: 1
   :widths: 17 14 10 15 15 15 14 10

   * - Row
     - Limit
     - Bench
     - tt_025C_1v80
     - ss_n40C_1v71
     - ff_105C_1v89
     - View
     - Status
   * - conversion_typical
     - 0 code errors, typical
     - ramp
     - 0 of 170, DNL 0.10 LSB
     - (typical only)
     - (typical only)
     - schematic, array extracted
     - met
   * - conversion_ramp
     - 0 code errors
     - ramp
     - 0
     - 0, DNL 0.10 LSB
     - 0
     - schematic, array extracted
     - met
   * - no_missing_codes
     - 0 codes
     - ramp
     - 0
     - 0
     - 0
     - schematic, array extracted
     - met
   * - conversion_sine
     - 0 code errors
     - sine
     - 14, aperture 9.9 ns
     - 8
     - 37, one missing code
     - schematic, array extracted
     - not met, open
   * - dnl_mismatch
     - 0.5 LSB, 8 fixed-seed mismatch samples
     - ramp
     - 0.10 to 0.40 LSB (0.40 at sample 3)
     - (typical only)
     - (typical only)
     - schematic, array extracted
     - met
   * - decision_time
     - 8 ns at 0.5 LSB overdrive
     - decision
     - comparators 1, 8 and 15 4.52 to 5.30 ns
     - 5.25 to 6.03 ns
     - 4.59 to 5.38 ns
     - schematic, array extracted
     - met
   * - column_swing
     - 50 mV
     - colswing
     - 8.5 mV
     - 10.8 mV
     - 7.1 mV
     - schematic, array extracted
     - met
   * - power
     - 2.5 mW, typical, mid-scale
     - power
     - 2.25 mW
     - (typical only)
     - (typical only)
     - schematic, array extracted
     - met
   * - rgc_stability
     - 45 deg minimum
     - rgc_loop
     - 89.9 deg
     - 90.4 deg
     - 89.7 deg
     - schematic, array extracted
     - met
   * - active_diode_stability
     - 45 deg minimum
     - gate_loop
     - 72.4 deg at 0 uA, 63.6 deg at 40 uA
     - 72.6, 61.3 deg
     - 73.6, 68.0 deg
     - schematic, array extracted
     - met
   * - dac_master_stability
     - 45 deg minimum
     - dac_loop
     - 75.2 deg
     - 71.3 deg
     - 81.8 deg
     - schematic, array extracted
     - met
   * - input_startup
     - 0 levels off
     - startup
     - 0
     - 0
     - 0
     - schematic, array extracted
     - met
   * - trim_full_scale
     - 0.75 LSB after trim, at -40, 25 and 105 C
     - trim
     - 0.40 LSB (0.15 at the best code)
     - 0.40 LSB (0.15 at the best code)
     - 0.51 LSB (0.25 at the best code)
     - schematic, array extracted
     - met
   * - sequencer_thresholds
     - 0.5 LSB, typical
     - testmode
     - 0.27 LSB, 0 invalid conversions after exit, sequencer with its clock gate
     - (typical only)
     - (typical only)
     - schematic, array extracted
     - met
   * - model_thresholds
     - 0.2 LSB
     - model
     - 0.05 LSB
     - 0.05 LSB
     - 0.05 LSB
     - model against schematic, array extracted
     - met
   * - model_enob (stretch)
     - 3.8 bits minimum
     - model
     - 2.63 bits
     - 2.55 bits
     - 2.73 bits
     - model
     - not met
   * - sine_60msps (stretch)
     - 0 code errors at 60 MS/s
     - sine60
     - 26 of 100
     - (typical only)
     - (typical only)
     - schematic, array extracted
     - not met
   * - logic_bench
     - 0 failures
     - logic_bench
     - 0 in 5621 checks, 7 cases
     - (one run)
     - (one run)
     - RTL around the model
     - met
   * - logic_reset
     - 0 unknown outputs
     - logic_reset
     - 0 in 226 checks
     - (one run)
     - (one run)
     - RTL
     - met
   * - logic_routed
     - 0 violations
     - logic_flow
     - 0
     - (one run)
     - (one run)
     - routed layout
     - met
   * - logic_slack_slow
     - 0 ns minimum, 5% derate
     - logic_flow
     - 0.744 ns (slow corner, with the clock gate)
     - (one run)
     - (one run)
     - routed layout
     - met
   * - logic_slack_fast
     - 0 ns minimum, 5% derate
     - logic_flow
     - 0.188 ns (fast corner)
     - (one run)
     - (one run)
     - routed layout
     - met
   * - conversion_random (own row)
     - 0 code errors
     - random
     - 5
     - 1
     - 24
     - schematic, array extracted
     - not met, open
   * - input_settling (own row)
     - 20 ns
     - input_step
     - 35.6 ns
     - 33.6 ns
     - 35.6 ns
     - schematic, array extracted
     - not met, open
   * - input_delay_spread (own row)
     - 0.8 ns
     - input_step
     - 3.87 ns
     - 4.08 ns
     - 3.79 ns
     - schematic, array extracted
     - not met, open
   * - input_drift (own row)
     - 0.1 uA
     - input_step
     - 0.90 uA
     - 0.72 uA
     - 1.75 uA
     - schematic, array extracted
     - not met, open
   * - input_common_offset (own row)
     - 0.3 uA, sigma of 8 samples
     - input_offset
     - 1.17 uA
     - (typical only)
     - (typical only)
     - schematic, array extracted
     - not met, open
   * - gate_loop_margin (own row)
     - 60 deg minimum
     - gate_loop
     - 72.4, 63.6 deg
     - 72.6, 61.3 deg
     - 73.6, 68.0 deg
     - schematic, array extracted
     - met
   * - array_dnl (mirror array alone)
     - 0.5 LSB, 8 fixed-seed mismatch samples
     - array
     - 0.15 to 0.39 LSB
     - (typical only)
     - (typical only)
     - extracted
     - met

The array's configuration also passes DRC, LVS and its planted layout fault in the same
run.

Transfer curve and DNL
----------------------

The transfer curve and DNL below come from the ramp bench at tt_025C_1v80 in the CI run of
commit bdf5810, with the mirror array extracted from build/layout/mirror_array.gds (``make
layout``) and the other blocks schematic, nominal devices and trim 16. The plots are drawn
by scripts/plot_ramp.py (``make datasheet-plots DS_RAMP=...`` on that run's folder; ``make
datasheet-runs`` makes a run of its own, ds_ramp).

The ramp runs from -0.9 to 33 uA in 170 conversions of 0.2 uA (0.1 LSB), so a threshold is
resolved to 0.1 LSB and the DNL comes in steps of 0.1 LSB. The run converted all 170 inputs
with no code error and no missing code. The largest DNL is 0.10 LSB and the largest
threshold error 0.14 LSB.

.. figure:: transfer_tt.png
   :width: 70%

   Transfer curve at tt_025C_1v80 (ramp bench, array extracted, CI run of e711153).

.. figure:: dnl_tt.png
   :width: 70%

   DNL of steps 1 to 14 from the same run. The lines mark the 0.5 LSB limit.

===  ============  ================  ===========
k    Ideal (uA)    Simulated (uA)    Error (LSB)
===  ============  ================  ===========
1    1.0           1.01              +0.00
2    3.0           3.01              +0.01
3    5.0           5.02              +0.01
4    7.0           7.02              +0.01
5    9.0           9.03              +0.01
6    11.0          11.04             +0.02
7    13.0          13.04             +0.02
8    15.0          15.05             +0.02
9    17.0          17.05             +0.03
10   19.0          19.06             +0.03
11   21.0          21.06             +0.03
12   23.0          23.27             +0.14
13   25.0          25.28             +0.14
14   27.0          27.28             +0.14
15   29.0          29.29             +0.14
===  ============  ================  ===========

The zero-scale error is thus +0.00 LSB and the full-scale error +0.14 LSB at trim 16 on
nominal devices. With mismatch the offset common to all thresholds reaches about 1 LSB in
the CI run's eight samples, which the trim takes out only as far as it is a gain error.

Output timing and latency
-------------------------

The latches sample on the rising edge of clk and the encoder's flip-flops register the
code on the next rising edge. The code of the conversion sampled at rising edge n is
therefore on d[3:0] from just after rising edge n + 1 until just after edge n + 2, one clock
period of latency.

In the ramp run above (CI run of e711153, tt_025C_1v80, 50 fF on each output) every one of the 26
transitions of d[3:0] came 0.65 to 0.71 ns after the rising edge of clk, both taken at half
the supply at the pins (scripts/output_timing.py). The outputs then hold for the rest of the
period. A receiver clocked by the same clk can take d on the next rising edge if its hold
time, with its clock skew, stays under 0.64 ns, and otherwise on the falling edge, which
leaves at least 11.8 ns of setup and 13.1 ns of hold. The delay was measured at tt only.
The ss and ff corners have not been run for it, and it is expected to be longer at ss.

The current that a conversion sees is not the column current at the clock edge. The input
path delays it by 6.7 to 10.6 ns at tt, more at low current (input_step bench, CI run), and
the sine bench's fitted aperture is 9.9 ns. A column current must also hold still for about
32 to 36 ns after a full-scale step before it converts right (see the last section).

Test mode
---------

In test mode the column is parked on its clamp and the test DAC feeds x in its place, so
the quantizer converts a known current. The sequencer steps the DAC from code 0 to 80 in
0.5 uA steps (a quarter LSB), notes for each threshold the first code whose conversion
reaches it, and shifts the table out on tdo.

Clocks are counted from the rising edge that first sees start high (edge 0), and every
output changes just after the edge given.

================  ===================  ===========================================================
Step              Edges                What happens
================  ===================  ===========================================================
entry             0                    test rises, dac stays at 0
settle            1 to 16              the column switch-over settles with dac at 0
sweep             16 to 96             dac = edge - 16, so code 80 is set after edge 96
last decision     99                   the code for dac 80 is read, dac is back at 0
shift             100 to 204           tdo carries bit n of the table after edge 100 + n
done              205                  done rises, tdo returns to 0
hold              206 on               test and done stay high while start is high
exit              first edge, start 0  test and done fall, the sequencer is idle
reset             any time             rst_n low clears test, dac, tdo and done at once
================  ===================  ===========================================================

A sequence takes 206 clocks (5.15 us at 40 MHz) plus the hold. start is read only while
the sequencer is idle or holding, so lowering it early does not cut a sequence short, and
test then falls one clock after done rises. Each code is read three edges after it is set,
because the DAC settles for one clock, the latches decide on the next edge and the output
flip-flops register on the one after.

.. figure:: test_mode_timing.png
   :width: 100%

   A whole sequence (top) and the first two entries shifted out on tdo (bottom), from the
   testmode bench at tt_025C_1v80 (CI run of e711153, array extracted, trim 16, 32 uA on the
   column), drawn by scripts/plot_testmode.py. Levels are read at half the supply.

The drawing comes from the testmode bench in the CI run of commit e711153. That bench runs the
sequencer RTL in Icarus through d_cosim around the whole circuit (mirror array extracted,
other blocks schematic), with 0.1 ns input delay, 0.35 ns clock to output and 0.5 ns
output edges in the bridges and 1 kohm in series with every driven pin. It compares each
threshold that the sequencer finds with the one that a ramp of the same circuit finds.

The run gave this table, shown beside the thresholds of the bench's own ramp, which
are those of the ramp above.

===  =====  ==============  ===========  ==========
k    Code   Sequencer (uA)  Ramp (uA)    Gap (LSB)
===  =====  ==============  ===========  ==========
1    2      0.75            1.01         0.13
2    6      2.75            3.01         0.13
3    10     4.75            5.02         0.13
4    14     6.75            7.02         0.14
5    18     8.75            9.03         0.14
6    22     10.75           11.04        0.14
7    26     12.75           13.04        0.15
8    30     14.75           15.05        0.15
9    34     16.75           17.05        0.15
10   38     18.75           19.06        0.15
11   42     20.75           21.06        0.16
12   46     22.75           23.07        0.16
13   50     24.75           25.28        0.26
14   54     26.75           27.28        0.27
15   59     29.25           29.49        0.12
===  =====  ==============  ===========  ==========

Every threshold that the sequencer finds lies within 0.27 LSB of the ramp's (threshold 14),
against 0.5 LSB. Fourteen of the fifteen read 0.25 uA under their ideal value and
threshold 15 reads 0.25 uA over it.

After test falls, the column node has to recover from the park clamp before conversions
are valid again. The bench lowers start with 32 uA on the column and counts the
conversions up to the last one that differs from code 15. In that run none did, so
the first conversion sampled after test falls is already valid (tt only).

Threshold table
~~~~~~~~~~~~~~~

The table has 15 entries of 7 bits, threshold 1 first and each entry MSB first. Entry k is
the first DAC code whose conversion reached k, or 127 when no code up to 80 did. Threshold
k is then

    T_k = (code_k - 0.5) x 0.5 uA

so the table resolves a quarter LSB. An entry of 0 means that the threshold lies below
zero input, and 127 that it lies above 40 uA.

Trim procedure
--------------

The trim scales every threshold by the same factor (100 + n) / 116, and n = 16 leaves
them at their drawn values. One trim step moves T_15 by 0.25 uA (0.125 LSB), and the range
is -2.0 to +1.875 LSB at T_15. The code is chosen once, at 25 C and 1.8 V, and is then kept
at every temperature and supply:

#. Apply trim code n = 16 (trim4 high, trim3 to trim0 low) and power up at 25 C and 1.8 V
   with the clock running. The column may carry any current up to full scale, because test
   parks it.
#. Pulse rst_n low once, then hold it high. Raise start and keep it high until done rises
   (206 clocks).
#. Read the 105 bits of the table from tdo. Bit n (n = 0 to 104) is on tdo from just after
   rising edge 100 + n to just after edge 101 + n, so sample it at the falling edge between
   them. Counted back from done, which rises just after edge 205, the last bit follows
   edge 204.
#. Split the stream into 15 entries of 7 bits, entry 1 first, and read each as an unsigned
   binary number, MSB first.
#. Take code_15, the last entry. If it is 127 the full scale lies above 40 uA and the part
   cannot be trimmed. If it is 0 the full scale lies below zero, which means a fault.
#. Compute T_15 = (code_15 - 0.5) x 0.5 uA.
#. Compute n = 116 x 29 uA / T_15 - 100, round it to the nearest integer and clip it to
   0 to 31. This n brings T_15 nearest its ideal 29 uA.
#. Lower start, which ends test mode on the next clock edge, and apply n on trim[4:0]
   (trim4 the MSB).

The full-scale error before trim is (T_15 - 29 uA) / 2 uA, and the zero-scale error is
(T_1 - 1 uA) / 2 uA. The zero scale has no trim of its own and follows the gain.

As a worked example we take the table of the testmode run above (tt_025C_1v80, trim 16,
nominal devices). Its last seven bits on tdo are 0111011, so code_15 = 59 and
T_15 = (59 - 0.5) x 0.5 uA = 29.25 uA, a full-scale error of +0.125 LSB. Then
n = 116 x 29 / 29.25 - 100 = 15.01, which rounds to n = 15, applied as trim[4:0] = 01111.
By the trim law and the table's reading, T_15 becomes 29.25 x 115 / 116 = 29.00 uA.

The ramp of the same circuit puts T_15 at 29.49 uA at trim 16, so the best code is 14 and
the table's choice is one step off. At n = 15 the ramp's T_15 would be 29.24 uA by the
trim law, a full-scale error of +0.12 LSB and within the 0.75 LSB of trim_full_scale. We
have not simulated the circuit at n = 15. The table reads T_15 only to 0.5 uA, two trim
steps, and the chosen code can be up to two steps from the best one. The trim bench
chooses its code from a ramp around T_15, and its trim_full_scale figure is the worst
error over every code from two steps under to two steps over that best code, so it covers
any code that this procedure can pick.

Mirror array layout
-------------------

The reference and input cascode mirror array is the one drawn block. It is drawn in Magic
from the kit's device generators, one guarded device per unit, common centroid in every
grid with dummies around it. It is clean in DRC and LVS and is simulated extracted
(capacitance only) in every whole-circuit row above.

.. figure:: mirror_array.png
   :width: 100%

   The mirror array, drawn by ``make layout`` and pictured by ``make layout-png``
   (n-well, diffusion, poly and metal 1 to 3).

Limits not met yet
------------------

The rows below are open. Each stands in the project's pending list with its best figure
and the attempts made on it, and each limits how the quantizer can be used today.

- Input settling. After a full-scale column step the comparator inputs take 33.6 to 35.6 ns
  to settle within 0.25 LSB at the three corners, against 20 ns. A column current that
  changes by more than about 18 uA from one conversion to the next can be converted one
  code towards the previous value (random bench, tt 5, ss 1, ff 24 errors in 100). The gate loop
  that drives the mirror's gate line is too slow at low master current. A first design
  point on paper for a faster input path was reviewed and is not built (doc/input_budget.rst).
- Delay from the column. The small-step delay from col to the comparator inputs falls
  from about 10.6 ns at 2 uA to 6.7 ns at 30 uA (tt), a spread of 3.8 to 4.1 ns against
  0.8 ns. The effective sampling instant thus moves with the input, and a sine at 5.2 MHz
  gives 8 to 37 code errors in 100 conversions.
- Comparator memory. After a difference current of -31 to +29 uA the next trip of a
  comparator moves by up to 0.75 uA at ss, 105 C and 0.35 uA at ff, 105 C (comparator 8
  alone, schematic), which adds to the input path's errors after large steps.
- Offset common to all thresholds. It moves by 0.107 LSB between the corners against a
  budget of 0.1 LSB (second circuit; not rerun with this comparator). No row prints it.
- Gate loop at a crossing. At ss devices with 105 C and 1.71 V the gate loop keeps
  57.3 degrees at 40 uA, under its own 60 degree budget, and M1 keeps only 24 mV over
  saturation at full scale. The locked 45 degree row is met.
- Model. The real-number model's own ENOB near Nyquist is 2.63, 2.55, 2.73 bits (tt, ss, ff), under the 3.8-bit
  stretch goal, because it carries the input path's current-dependent delay.
- 60 MS/s (stretch). The sine at 60 MS/s gives 26 code errors in 100 at tt.
