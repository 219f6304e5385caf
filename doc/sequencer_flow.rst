Sequencer layout
================

The test-mode sequencer (rtl/rhiqcol_sequencer.sv) is taken to a routed sky130hd block by
the kit's stock OpenROAD flow. flow/run_flow.sh calls the flow's own Makefile with
flow/config.mk and flow/constraint.sdc, and keeps every result, log and report in
build/flow. Yosys reads the SystemVerilog through its built-in slang front end. `make flow`
runs the script and prints the figures, and the logic_flow bench in signoff/rhiqcol.toml
does the same for sign-off.

Clock gate
----------

The registers are clocked through an integrated clock gate of the library
(sky130_fd_sc_hd__dlclkp_1), instantiated in the RTL as clock_gate. Its latch is open while
clk is low, so the enable is sampled before each rising edge and the gated clock has no
glitch. The enable (run) is set from the state and start.

=========  ==========  ===============================================================
State      run         Why
=========  ==========  ===============================================================
IDLE       start       the edge that sees start must reach the registers
SETTLE     1           the sequence runs
SWEEP      1           the sequence runs
SHIFT      1           the sequence runs
HOLD       not start   the edge that sees start low ends test mode
=========  ==========  ===============================================================

An edge is removed only when the registers would have kept their values on it, so the
ports behave exactly as with a free-running clock. The gate is open from the edge that sees
start to the edge that lowers test, 207 clock edges for each test-mode run (edges 0 to 205
and the exit edge), however long start is held after done. Reset stays asynchronous and
needs no clock. In Icarus the gate runs on the kit's functional model, read as a library
from $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/ by `make test-rtl`, benches/logic.py
and benches/testmode.py. The edge count comes from a monitor on gated_clk in the logic
testbench (full and start_early cases), which is not part of the repository.

Set-up
------

We time the block at two Liberty corners of sky130_fd_sc_hd in one session and let the
flow repair both. They are sign-off's own slow and fast corners for sky130hd, and they lie
outside the quantizer's 1.71 to 1.89 V supply on both sides.

============  ==========================  =============================================
Corner        Liberty                     Used for
============  ==========================  =============================================
slow          ss_100C_1v60                setup, recovery, hold and removal
fast          ff_n40C_1v95                setup, recovery, hold and removal
============  ==========================  =============================================

The clock is 25 ns (40 MHz) with 0.1 ns of uncertainty. Every cell and net delay is derated
by 5%, early by 0.95 and late by 1.05, and the flow holds 0.1 ns of hold margin. The core is
sized for 40% utilisation, with one thread for every step.

The flow extracts the routed block once, with the platform's nominal OpenRCX rules. A hook
after its final report (flow/corner_slack.tcl) extracts it again with the PDK's own rules,
maximum RC for the slow corner and minimum RC for the fast one, and times each corner on
its own parasitics. The figures below come from that second extraction.

The port delays count from the clock at the clk pin.

==============  ==========  ==========  =================================================
Port            Max (ns)    Min (ns)    Reason
==============  ==========  ==========  =================================================
code[3:0]       0.93        0.54        encoder's clock to output, simulated
rst_n, start    5.0         0.5         tester pins
test, dac,      5.0         0.0         drive pins, 30 fF of load
tdo, done
==============  ==========  ==========  =================================================

The code bounds are the encoder's clock to output from the quantizer's clk pin, simulated
on a 30-conversion slice of the ramp deck with the mirror array extracted
(doc/design_notes.rst, Leaner encoder). The maximum is the latest figure at ss_n40C_1v71
and the minimum the earliest at ff_105C_1v89. The clock driver's two stages are inside
these figures, so no insertion difference is added as long as the sequencer's clk is taken
from the same pin. The sequencer's own clock tree, the gate included, is propagated on the
capture side. Its latency is 1.19 to 1.33 ns at slow and 0.45 to 0.50 ns at fast, and the
hold check on code[3:0] counts it (0.82 ns of slack at slow, 0.50 ns at fast). These
latencies and slacks come from an OpenSTA session on the final database with the flow's
per-corner parasitics. Note that the Liberty corners lie outside the simulated ones, so the
0.93 ns maximum is not a bound at 1.60 V and 100 C. Setup has over 20 ns of margin on these
paths, which covers that gap. Inputs are driven by a buf_2.

rst_n is timed as a tester pin on clk, with recovery and removal checks. The RTL has no
reset synchroniser, so a reset released without regard to clk would need one.

Results
-------

All figures come from one run of `make flow` with the clock gate and the simulated code
bounds, on the routed and extracted layout. The run before the change is the same command
on the previous RTL and constraints.

======================  ==========  ==========  ==========  ================================
Figure                  Limit       Before      After       Worst path after
======================  ==========  ==========  ==========  ================================
route_violations        0           0           0           clean after 4 iterations
slack_slow_ns           0 ns        0.1908 ns   0.7436 ns   hold, start to the state[0]
                                                            register
slack_fast_ns           0 ns        0.1904 ns   0.1880 ns   hold, tdo register to itself
======================  ==========  ==========  ==========  ================================

Setup has a wide margin at both corners: 15.33 ns at slow and 18.51 ns at fast, with start
to a thresholds register the longest path. The gate's own setup and hold checks on its GATE
pin are timed by OpenSTA from the Liberty arcs of dlclkp, with 17.16 and 2.42 ns of slack at
slow and 19.02 and 0.74 ns at fast. Hold binds at both corners. The flow's report counts 39
timing repair buffers, among them 16 at the ports, 11 from its repair of slew, load and
fanout after placement, and 4 delay cells for hold. CTS builds its tree on gated_clk (127
sinks) and leaves clk with the gate as its only sink.

The block contains the following.

=====================================  ==========
Item                                   Value
=====================================  ==========
flip-flops                             127
clock gates                            1
standard cells, taps and fill aside    687
tap cells                              220
cell area, taps included               7830 um2
die                                    134.0 um x 134.0 um
core utilisation                       47%
wire length                            16.2 mm
vias                                   4965
=====================================  ==========

Yosys reports no problem in its check, and the only latch is the one inside the gate.
OpenSTA's check_setup finds no unconstrained endpoint and no unclocked register, and no
slew, load or fanout limit is broken. The antenna checks after global and detailed routing
both report 0 violations.

Power
-----

The flow's vectorless estimate (6_finish.rpt, nominal extraction) is given below. It
assumes the flow's default switching activity and takes every clock as running on every
edge, so it prices a test-mode run and cannot show what the gate saves.

==========  ====================  ====================  =======================
Corner      Before                After                 Clock tree, after
==========  ====================  ====================  =======================
slow        0.455 mW (42% clock)  0.586 mW (36% clock)  0.209 mW
fast        0.660 mW (41% clock)  0.849 mW (35% clock)  0.299 mW
==========  ====================  ====================  =======================

The estimate rose by 29%. Most of the rise is in the switching of the logic and the
registers that the estimate derives (combinational logic 77 to 161 uW at slow), not in added
cells, since synthesis gives 649 cells against 638. The cause was not traced.

Outside test mode the gate is closed, so the gated tree and the registers do not switch. In
an OpenSTA session on the routed block (slow, the kit's maximum RC extraction) the gate
itself takes 2.5 uW with clk running and the whole block leaks 5.4 uW, so about 8 uW remains
in normal conversion against 0.46 mW before. This figure is read from the per-instance
report, not from an estimate with the gate closed, because OpenSTA keeps the clock's activity
on a gated clock net. The power bench does not include the sequencer.

Run time
--------

The `make flow` run above took 5 min 9 s of wall time and 5.2 CPU-minutes (296 s user, 15 s
system) on this machine, and the run before the change 4 min 24 s, while other jobs shared
the machine. The flow runs on one thread, so it adds about 5 CPU-minutes to CI on any number
of cores.

What was not run
----------------

- The typical corner is not timed.
- No LVS and no KLayout DRC of the GDS were run. The route count is the detailed router's own
  DRC.
- The sequencer is not placed with the quantizer. code[3:0] is timed against the encoder's
  simulated clock to output, and the other ports against assumed delays.
- The testmode bench (whole circuit through d_cosim) was not run with the clock gate.
- No power simulation of the block with the gate closed was run.
