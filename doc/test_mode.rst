Test mode
=========

In test mode the column is parked on its clamp and the test DAC drives x in its place, so
the quantizer converts a known current. The sequencer (rtl/rhiqcol_sequencer.sv) steps the
DAC from code 0 to 80 in 0.5 uA steps, notes for each of the fifteen thresholds the first
code at which the output reaches it, and shifts the table out on tdo. The trim code is
computed from this table at 25 C and 1.8 V.

Pins
----

The sequencer sits between the quantizer's test pins and the tester. Its code input is the
quantizer's own output d[3:0].

============  =========  ==========================================================
Pin           Direction  Function
============  =========  ==========================================================
clk           in         conversion clock, shared with the quantizer (40 MHz)
rst_n         in         asynchronous reset, active low
start         in         held high for a whole sequence, lowered to leave test mode
code[3:0]     in         quantizer output d[3:0]
test          out        to the quantizer's test pin: parks the column, enables the DAC
dac[6:0]      out        to the quantizer's dac pins, 0.5 uA per code
tdo           out        threshold table, one bit per clock
done          out        high once the table is out, until start is lowered
============  =========  ==========================================================

Sequence
--------

Clocks are counted from the rising edge that first sees start high (edge 0). Every output
changes just after the edge given.

================  ===================  ================================================
Step              Edges                What happens
================  ===================  ================================================
reset             any time             rst_n low clears test, dac, tdo and done at once
entry             0                    test rises, dac stays at 0
settle            1 to 16              dac stays at 0 while the switchover settles
sweep             16 to 96             dac = edge - 16, so code 80 is set after edge 96
last decision     99                   the code for dac 80 is read, dac is back at 0
shift             100 to 204           tdo carries bit n of the table after edge 100 + n
done              205                  done rises, tdo returns to 0
hold              206 on               test and done stay high while start is high
exit              first edge, start 0  test and done fall, the sequencer is idle
================  ===================  ================================================

A whole sequence takes 206 clocks (5.15 us at 40 MHz) plus the hold. start is read only
while the sequencer is idle or holding, so lowering it early does not stop a sequence, and
test then falls one clock after done rises.

The sixteen settle clocks are there because the column may carry its full 32 uA when test
rises. Inside the quantizer, test closes the park clamp at once, and its delayed copy (td,
two slow inverters) then opens the column switch and enables the DAC units. On exit the
order is reversed. The falling test closes the column switch and turns the DAC off at once,
and the park clamp opens when td follows, so col always has a path.

Each code is read three edges after it is set, because the DAC settles for one clock, the
latches decide on the next edge and the encoder's flip-flops register on the one after.

Threshold table
---------------

The table has 15 entries of 7 bits. Threshold 1 comes first, each entry MSB first. An
entry is the first DAC code whose conversion reached k, or 127 when no code up to 80 did.
Threshold k is then

    T_k = (code_k - 0.5) x 0.5 uA

so the table resolves 0.25 LSB. An entry of 0 means that the threshold lies below zero
input, and 127 that it lies above 40 uA.

Conversions after exit
----------------------

The first conversions after test falls are not valid while the column node recovers from
the park clamp. The bench lowers start with 32 uA on the column, counts the conversions up
to the last one that differs from code 15, and requires the last of 20 conversions to be
right.

Trim procedure
--------------

The trim scales every threshold together:

    T_k = (2k - 1) uA x (100 + n) / 116

with n = 16 leaving full scale unchanged. One trim step moves T_15 by 0.25 uA (0.125 LSB).
The trim code is chosen once, at 25 C and 1.8 V:

#. Set trim to n = 16 and run one sequence.
#. Read T_15 from entry 15 of the table. The code is not usable if entry 15 is 127.
#. Compute n = 116 x 29 uA / T_15 - 100, round it to the nearest integer and clip it to
   0 to 31. This is the code that brings T_15 nearest 29 uA.
#. Write n to trim[4:0] and keep it at every temperature and supply.

The table reads T_15 only to 0.5 uA, which is two trim steps, and the chosen code can be up
to two steps from the best one.

Logic bench
-----------

The sequencer is also checked on its own in Icarus, with the real-number model
(doc/model.rst) in place of the transistors. The testbench (tests/logic_tb.sv) compares every
output on every clock with the sequence above, and each table entry with the first DAC code
whose current exceeds that threshold, both taken from the model's equations at the trim code
in use. It prints ``failures`` and ``checks``, and benches/logic.py runs it once for each
case below (``make logic``, or the logic_bench bench in signoff).

==========================  =====================  =====  ===============================
Parameters (tests/cases/)   Test mode ends by      Trim   What it holds
==========================  =====================  =====  ===============================
logic/ideal.params          start after the hold   16     thresholds at (k - 0.5) LSB
logic/uneven.params         start after the hold   16     threshold 1 under 0 uA
logic/equal.params          reset in the sweep     16     thresholds 7 and 8 at 14 uA
logic/top_unreached.params  start after the hold   16     threshold 14 at the last code,
                                                          threshold 15 never reached
logic/dac_error.params      start in the sweep     16     DAC 3 % high, -0.2 uA offset
logic/ideal.params          start after the hold   0      thresholds scaled by 100/116
logic/ideal.params          reset in the shift     31     thresholds scaled by 131/116
==========================  =====================  =====  ===============================

After a reset the case runs a whole sequence again. In every case the quantizer must give the
column's code again from the third clock after test falls. The column carries 32 uA all
through test mode, so a model that let it through would fail the table.

The reset test (tests/logic_reset_tb.sv, bench logic_reset) asserts rst_n from an unknown
level while clk, start and code are unknown, runs the clock under reset, releases it with
code still unknown and runs a whole sequence. It counts every bit of test, dac, tdo and done
that is x or z, at each check.

On this branch both run clean under ``signoff sim`` at tt_025C_1v80 (no corner bears on
them): logic_bench 0 failures in 5621 checks over 7 cases, logic_reset 0 unknown outputs in
226 checks. The planted fault tests/faults/sequencer_latency_short.patch gives 113 failures.

Results
-------

All figures come from the testmode bench (benches/testmode.py) at tt_025C_1v80 in the CI
run of commit 542b6cd, with the mirror array extracted from its layout, the other blocks as
schematics, and trim 16. The bench runs the sequencer in Icarus through d_cosim around the
whole circuit and compares each threshold with the one the ramp bench finds on the same
circuit. Bridge settings are 0.1 ns input delay, 0.35 ns clock to output and 0.5 ns output
edges, with a 1 kohm source on every driven pin.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Limit
   * - threshold_diff_lsb: largest gap between a threshold in the shifted-out table and the
       same threshold from the ramp
     - 0.23 LSB
     - 0.5 LSB (sequencer_thresholds)
   * - exit_invalid_conversions: codes off the column current in the 20 conversions after
       test mode is left
     - 0
     - none, printed for the record

No mismatch sample has been run in test mode.

The testmode bench was also run once at the slow and fast corners, outside CI, with the
comparator of the second circuit (`signoff sim` of the testmode bench at ss_n40C_1v71 and
ff_105C_1v89, schematic with the array extracted, commit 705ed17's circuit). The largest gap
between a threshold found by the sequencer and by the ramp was 0.18 LSB at ss and 0.42 LSB at
ff, against 0.5 LSB. The trim code that the datasheet's procedure picks from the table can
therefore be one or two trim steps from the ramp's best one, which the trim row's figure
now covers.
