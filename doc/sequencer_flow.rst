Sequencer layout
================

The test-mode sequencer (rtl/rhiqcol_sequencer.sv) is taken to a routed sky130hd block by
the kit's stock OpenROAD flow. flow/run_flow.sh calls the flow's own Makefile with
flow/config.mk and flow/constraint.sdc, and keeps every result, log and report in
build/flow. Yosys reads the SystemVerilog through its built-in slang front end. `make flow`
runs the script and prints the figures, and the logic_flow bench in signoff/rhiqcol.toml
does the same for sign-off.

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
code[3:0]       3.0         0.3         from the encoder's flip-flops on the same clock
rst_n, start    5.0         0.5         tester pins
test, dac,      5.0         0.0         drive pins, 30 fF of load
tdo, done
==============  ==========  ==========  =================================================

The code bounds are assumed. The encoder's clock to output has not been simulated for this
purpose, so both numbers must be checked once the quantizer and the sequencer share a top
level. Inputs are driven by a buf_2.

rst_n is timed as a tester pin on clk, with recovery and removal checks. The RTL has no
reset synchroniser, so a reset released without regard to clk would need one.

Results
-------

All figures come from one run of
`signoff sim signoff/rhiqcol.toml logic_flow --corner tt_025C_1v80 --samples 0 -j 1`
at commit 319a0aa, on the routed and extracted layout.

======================  ==========  ==========  =============================================
Figure                  Limit       Result      Worst path
======================  ==========  ==========  =============================================
route_violations        0           0           detailed route clean after 4 iterations
slack_slow_ns           0 ns        0.1908 ns   removal, rst_n to the dac[5] register
slack_fast_ns           0 ns        0.1904 ns   hold, tdo register to itself
======================  ==========  ==========  =============================================

Setup has a wide margin at both corners: 15.80 ns at slow and 18.66 ns at fast, with start
to count[4] the longest path. With the nominal extraction for both corners the worst slack
was 0.2186 ns at slow and 0.1899 ns at fast (earlier runs, same layout). Hold and removal bind at both corners. The flow added 38
buffers: 16 at the ports, 20 in its repair of slew, load and fanout after placement, and 2
delay cells for hold (on rst_n and start).

The block contains the following.

=====================================  ==========
Item                                   Value
=====================================  ==========
flip-flops                             127
standard cells, taps and fill aside    671
tap cells                              220
cell area, taps included               7650 um2
die                                    133.3 um x 133.3 um
core utilisation                       46%
wire length                            15.3 mm
vias                                   4785
=====================================  ==========

Yosys reports no latch and no problem in its check. OpenSTA's check_setup finds no
unconstrained endpoint and no unclocked register, and no slew, load or fanout limit is
broken. The antenna checks after global and detailed routing both report 0 violations.

The flow's vectorless power estimate is 0.46 mW at slow and 0.66 mW at fast, about 42% of
it in the clock tree. It assumes the flow's default switching activity. Because the
clock runs whether or not test mode is on, this power is spent in normal conversion too
unless clk is stopped at the sequencer. The power bench does not include the sequencer.

Run time
--------

The signoff sim run above took 3 min 8 s of wall time and 3.1 CPU-minutes (179 s user,
10 s system) on this machine. Pin access and detailed routing take about three quarters of
it. The flow runs on one thread, so it adds about 3 CPU-minutes to CI on any number of
cores.

What was not run
----------------

- The typical corner is not timed.
- No LVS and no KLayout DRC of the GDS were run. The route count is the detailed router's own
  DRC.
- The sequencer is not placed with the quantizer, and its ports are timed against the
  assumed delays above.
