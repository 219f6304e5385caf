# rhiqcol

rhiqcol is a 4-bit current-mode flash quantizer for one column of a line-scan image
sensor, on SKY130 transistors (nfet_01v8 and pfet_01v8). It converts a column current of
0 to 32 uA into a registered binary code at 40 MS/s, with a 2 uA LSB and thresholds at
(k - 0.5) x 2 uA, from -40 to 105 C on a 1.71 to 1.89 V supply. The column node is held
nearly still by a regulated-cascode input, so long column lines see a fixed voltage.

```
 col --[column switch]-- x --[M1, regulated cascode]-- d --[active diode]-- gn
            |            |                                                  |
     [park clamp]   [test DAC]   NMOS master and 15 cascoded copies  <------+
                                      | I_B + I_col                 (mirror_array)
   iref --[ref_bias]--> PMOS legs I_B + T_k, T_k = (2k-1) uA (100+n)/116, trim n
                                      |
                          in[k]: difference current
                                      |
                   [comparator] x 15  <-- phi, phib [clock_driver] <-- clk
                                      | t[15:1]
                   [encoder] bubble correction, 15 to 4, flip-flops --> d[3:0]
```

The pixels source current into the column and the quantizer sinks it. Comparator k sees
the difference between a copy of I_B + I_col and a leg of I_B + T_k, so t[k] is 1 when the
column current exceeds threshold k. Code n of a conversion sampled at rising clock edge n
appears on d[3:0] after rising edge n + 1. A SystemVerilog sequencer
(rtl/rhiqcol_sequencer.sv) measures all fifteen thresholds on chip through the 7-bit test
DAC; doc/test_mode.rst gives its timing and the trim procedure.

## Results

Figures are from the CI run of commit 0914c39 (.ci/run on a clean clone with an empty
HOME, 2026-12-27, on this session's 8-core machine with 24 GB), whose circuit and benches
are those of this commit and of the CI runs of e711153 and bdf5810; every figure below came
out the same in each of those runs that holds it. The comparator is the one with a matched
half (design notes, Comparator with a matched half), every simulation runs at ngspice's
default tolerance with the KLU solver, and no configuration sets trtol. The mirror array is
simulated extracted from its layout in every row (C only); the other blocks are schematics.
Rows that are not met are listed, with their best figures and the attempts made, in
signoff/pending. Design reviews are in doc/design_review.rst.

| Row | Limit | Figure | Bench |
|---|---|---|---|
| conversion_typical | 0 code errors | 0 of 170, no missing code, DNL 0.10 LSB | ramp, tt |
| conversion_ramp | 0 code errors | 0 at tt, ss and ff, DNL 0.10, 0.10, 0.10 LSB | ramp |
| no_missing_codes | 0 | 0 at every corner | ramp |
| dnl_mismatch | 0.5 LSB, 8 samples | 0.10 to 0.40 LSB (0.40 in sample 3). The same samples give 0 to 154 code errors, because the offset common to all thresholds reaches about 1 LSB (design review I2) | ramp, tt, samples 1 to 8 |
| conversion_sine | 0 code errors | tt 14, ss 8, ff 37 (one missing code at ff): **not met** | sine |
| decision_time | 8 ns | tt 4.52 to 5.30 ns, ss 5.25 to 6.03 ns, ff 4.59 to 5.38 ns, comparators 1, 8 and 15, both signs | decision |
| column_swing | 50 mV | 8.5, 10.8, 7.1 mV (tt, ss, ff) | colswing |
| power | 2.5 mW | 2.25 mW at tt (1.99 mW analog, 0.25 mW logic supply) | power |
| rgc_stability | 45 deg | 89.9, 90.4, 89.7 deg | rgc_loop |
| active_diode_stability | 45 deg | 72.4, 72.6, 73.6 deg at 0 uA; 63.6, 61.3, 68.0 deg at 40 uA | gate_loop |
| dac_master_stability | 45 deg | 75.2, 71.3, 81.8 deg | dac_loop |
| input_startup | 0 levels off | 0 at every corner | startup |
| array_dnl (signoff/mirror_array.toml) | 0.5 LSB, 8 samples | 0.15 to 0.39 LSB; DRC, LVS and the layout fault pass, SIGNOFF PASS | array |
| trim_full_scale | 0.75 LSB | 0.40, 0.40, 0.51 LSB (tt, ss, ff), each the worst over -40, 25 and 105 C and over the codes two steps either side of the best code (0.15, 0.15, 0.25 LSB at the best code alone) | trim |
| sine_60msps (stretch) | 0 code errors | 26 of 100: not met | sine60, tt |
| sequencer_thresholds | 0.5 LSB | 0.27 LSB, 0 invalid conversions after exit, sequencer with its clock gate | testmode, tt |
| model_thresholds | 0.2 LSB | 0.05 LSB at tt, ss and ff, transistor thresholds against the model at trim 8, none outside its window | model (model against schematic with the extracted array) |
| model_enob (stretch) | 3.8 bits | 2.63, 2.55, 2.73 bits (tt, ss, ff), the model's own figure on a 0 to 31 uA sine near Nyquist: not met, gates nothing | model (model) |
| logic_routed | 0 violations | 0 | logic_flow (routed layout) |
| logic_slack_slow, logic_slack_fast | 0 ns | 0.744 ns and 0.188 ns, routed and extracted, 5% derate, sequencer with its clock gate | logic_flow |
| logic_bench | 0 failures | 0 in 5621 checks over 7 cases, sequencer RTL around the real-number model | logic_bench (RTL and model) |
| logic_reset | 0 unknown outputs | 0 in 226 checks | logic_reset (RTL) |
| conversion_random (own row) | 0 code errors | tt 5, ss 1, ff 24: **not met** | random |
| input_settling (own row) | 20 ns | 35.6, 33.6, 35.6 ns (tt, ss, ff): **not met** | input_step |
| input_delay_spread (own row) | 0.8 ns | 3.87, 4.08, 3.79 ns (delay 11.0 ns at 2 uA to 7.1 ns at 30 uA at tt): **not met** | input_step |
| input_drift (own row) | 0.1 uA | 0.90, 0.72, 1.75 uA (tt, ss, ff), largest change of any comparator input from 30 to 300 ns after a full-scale step: **not met** | input_step |
| input_common_offset (own row) | 0.3 uA, sigma of 8 samples | 1.17 uA (samples from -2.54 to +0.56 uA, mean -1.09 uA): **not met** | input_offset, tt, samples 1 to 8 |
| gate_loop_margin (own row) | 60 deg | 61.3 to 73.6 deg | gate_loop |
| comparator_trip_offset (own row) | -0.2 to 0.2 uA | -0.01, +0.01, -0.01 uA (tt, ss, ff), comparator 8 alone | comparator_trip |
| comparator_decision_time (own row) | 6 ns | 5.03, 5.81, 4.96 ns (tt, ss, ff), comparator 8 alone at 1 uA | comparator_decision |
| trim_step (own row) | 0.0078 to 0.0095 | 0.0087, 0.0085, 0.0088 (tt, ss, ff), the trim law's 1/116 is 0.0086 | model_params |
| trim_carry (own row) | 0.5 to 1.5 steps | 0.985, 0.983, 0.985 steps; the trim-feed fault reads -7.0 steps there and is caught | model_params |

That CI run ended with SIGNOFF PASS for mirror_array and SIGNOFF OPEN for rhiqcol: 24 of its 30 specification items passed, every row that failed (conversion_sine, conversion_random, input_settling, input_delay_spread, input_drift, input_common_offset) is on the pending list, and the three planted faults of rhiqcol (termination units left out, the sequencer's latency short, the trim feed of bit 4 halved) were caught. The trim-feed fault is caught by trim_carry, a row of the short model_params bench.

CI took 47 minutes of wall time and 320 CPU-minutes (313 of them in ngspice) on this
machine's 8 cores, against the 120 minutes CI may take here, the target of 60 minutes and
350 CPU-minutes, and the goal of 150 CPU-minutes that a 2-core machine needs. The target
was met here only because the host ran faster: the CI run of e711153, with the same
circuit and benches, took 89 minutes and 603 CPU-minutes, and each bench took 0.39 to
0.71 times its CPU time there, 0.53 in all (doc/ci_time.rst). The goal is not met. doc/ci_time.rst gives the table per bench and run (doc/ci_time_table.rst,
generated from that run's ngspice log by scripts/cpu_table.py), the memory that limits how
many decks a command bench may run at once, and the solver settings. The headroom tables are
in doc/headroom.rst, the crossings in doc/crossings.rst, the input path's time budget in
doc/input_budget.rst, the layout picture in doc/mirror_array.png, and the datasheet in
doc/datasheet.rst with its plots (doc/transfer_tt.png, doc/dnl_tt.png,
doc/test_mode_timing.png).

## Layout of the project

| Path | Contents |
|---|---|
| spice/ | one leaf subcircuit a file; spice/rhiqcol.sp, spice/mirror_array.sp and spice/encoder.sp are generated by scripts/netlist_gen.py |
| layout/ | the mirror array's layout script for Magic (`make layout` writes build/layout/mirror_array.gds, `make layout-png` its picture doc/mirror_array.png) |
| rtl/ | test-mode sequencer |
| model/ | real-number model of the quantizer and the harness that runs it in Icarus (doc/model.rst) |
| flow/ | the sequencer's run through the stock OpenROAD flow (`make flow`, into build/flow; doc/sequencer_flow.rst) |
| benches/ | ngspice decks and command benches, one per specification row |
| scripts/ | netlist generator, conversion measurement (codes, thresholds, DNL, aperture), the model's runner (thresholds, ENOB), trip points, pseudo-random stimulus, CPU table, plots, the progress lines of `make ramp` |
| tests/ | tests of the measurement code and the benches' own scripts, the sequencer's testbench, planted faults |
| signoff/ | sign-off configurations (rhiqcol.toml, mirror_array.toml), the locked limits, and the list of open items (signoff/pending) |
| crossings/ | the sign-off configuration with the four crossings added, for runs outside CI (doc/crossings.rst) |
| doc/ | design review, design notes, headroom, crossings, CI time, test mode, ramp and layout pictures |

## Tools

The project needs `signoff`, the sign-off command, on PATH. It judges every row of the
specification from the benches here, and only its last line `SIGNOFF PASS` means signed
off; `SIGNOFF OPEN` means that everything that failed is on the list in signoff/pending.
It also needs ngspice 45 (with XSPICE d_cosim), Icarus Verilog, Magic, Python 3 with NumPy,
and the SKY130 kit under PDK_ROOT. The sequencer's flow needs Yosys, OpenROAD and the
stock OpenROAD flow scripts under FLOW_HOME (platform sky130hd). The plot needs matplotlib.

## Commands

Set-up and the main job, the whole-circuit ramp at the typical corner (170 conversions of
a 0.1 LSB ramp, schematic blocks with the mirror array extracted from its layout):

    bash .ci/setup && make ramp

The simulation takes about 16 CPU-minutes on the CI machine (a run at tt on 2026-12-27
took 17 minutes of wall time in all), and two or three times as long on a slow host. ngspice prints no progress for this deck, so a line with the elapsed time
and ngspice's CPU time is printed every minute while it runs. At the end the codes,
thresholds and DNL are printed and the transfer curve and DNL are drawn into
build/ramp_tt_025C_1v80.png. Another corner is chosen with CORNER (for example
`make ramp CORNER=ss_n40C_1v71`). The committed doc/ramp_tt_025C_1v80.png is redrawn only
by `make datasheet-plots`, from the run of `make datasheet-runs`.

Set-up and the tests (the measurement code, the bench scripts and the sequencer):

    bash .ci/setup && make tests

The sequencer's bench around the model and its reset test (doc/test_mode.rst, Logic bench):

    make logic

The sequencer through the stock OpenROAD flow, with its route violations and its worst
slack at the slow and fast corners (about 3 CPU-minutes, into build/flow):

    make flow

CI (.ci/run) runs the tests, draws the mirror array (`make layout`) and then `signoff run`
on every configuration in signoff/. The whole circuit simulates the array extracted from
that layout, so `make layout` must come before any `signoff sim`.
