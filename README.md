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

Figures are from the CI run of commit 322af02 (.ci/run on a clean clone with an empty
HOME, 2026-12-26), whose circuit and benches are those of this commit. Its mirror array
has rail lines between the comparator inputs' tracks and ground spines beside their
spines (design notes, Mirror array layout). The mirror array is simulated extracted from
its layout in every row (C only); the other blocks are schematics. Rows that are not met
are listed, with their best figures and the attempts made, in signoff/pending. Design
reviews are in doc/design_review.rst. Two benches changed after that run: the trim bench
(one run per corner, no run shared between runs, the worst code of n - 2 to n + 2) and the
decision bench (the column moves 1 ns after each sampling edge). Their rows below give the
figures of their own `signoff sim` runs, which are named there. A comparator with a matched
half was built and reviewed in this work but is not on main (design notes, Comparator with
a matched half).

| Row | Limit | Figure | Bench |
|---|---|---|---|
| conversion_typical | 0 code errors | 0 of 170, no missing code, DNL 0.10 LSB, threshold error 0.24 LSB | ramp, tt |
| conversion_ramp | 0 code errors | tt 0, ff 0, ss 8 (thresholds about 0.9 uA high at low codes): **not met at ss** | ramp |
| no_missing_codes | 0 | 0 at every corner | ramp |
| dnl_mismatch | 0.5 LSB, 8 samples | 0.20 to 0.4985 LSB: met, with little margin in sample 2. The same samples give 0 to 69 code errors, because the offset common to all thresholds reaches about 1 LSB (design review I2) | ramp, tt, samples 1 to 8 |
| conversion_sine | 0 code errors | tt 7, ss 39, ff 22 (one missing code at ff): **not met** | sine |
| decision_time | 8 ns | tt 2.36 to 3.25 ns, ff 1.35 to 2.04 ns; at ss comparators 8 and 15 3.69 to 3.93 ns, comparator 1 sees -0.13 uA where 1 uA is meant and does not toggle, so there is no figure: **not met at ss** (decision bench of this commit, `signoff sim` at the three corners, schematic with the array extracted) | decision |
| column_swing | 50 mV | 5.4, 9.1, 2.7 mV (tt, ss, ff) | colswing |
| power | 2.5 mW | 1.84 mW at tt | power |
| rgc_stability | 45 deg | 89.9, 90.4, 89.7 deg | rgc_loop |
| active_diode_stability | 45 deg | 72.4, 72.6, 73.5 deg at 0 uA; 63.5, 62.5, 66.7 deg at 40 uA | gate_loop |
| dac_master_stability | 45 deg | 75.2, 71.3, 81.8 deg | dac_loop |
| input_startup | 0 levels off | 0 at every corner | startup |
| array_dnl (signoff/mirror_array.toml) | 0.5 LSB, 8 samples | 0.18 to 0.41 LSB; DRC, LVS and the layout fault pass, SIGNOFF PASS | array |
| trim_full_scale | 0.75 LSB | 0.40, 0.50, 0.30 LSB (tt, ss, ff), each the worst over -40, 25 and 105 C and over the codes two steps either side of the best code (0.15, 0.25, 0.05 LSB at the best code alone); `signoff sim` of the trim bench at each corner, schematic with the array extracted | trim |
| sine_60msps (stretch) | 0 code errors | 9 of 100: not met | sine60, tt |
| sequencer_thresholds | 0.5 LSB | 0.27 LSB, 0 invalid conversions after exit | testmode, tt |
| model_thresholds | 0.2 LSB | 0.15, 0.15, 0.05 LSB (tt, ss, ff): met. Transistor thresholds against the model at trim 8 (design notes, Model) | model (model against schematic with the extracted array) |
| model_enob (stretch) | 3.8 bits | 2.57, 2.61, 2.47 bits (tt, ss, ff), the model's own figure on a 0 to 31 uA sine near Nyquist: not met, gates nothing. The delay table (10.4 ns at 2 uA, 6.7 ns at 30 uA) costs it over a bit | model (model) |
| logic_routed | 0 violations | 0 | logic_flow (routed layout) |
| logic_slack_slow, logic_slack_fast | 0 ns | 0.191 ns and 0.190 ns, routed and extracted, 5% derate (hold and removal bind) | logic_flow |
| conversion_random (own row) | 0 code errors | tt 2, ss 22, ff 11: **not met** | random |
| input_settling (own row) | 20 ns | 32.6, 32.1, 35.6 ns: **not met** | input_step |
| input_delay_spread (own row) | 0.8 ns | 3.73, 3.63, 3.97 ns: **not met** | input_step |
| gate_loop_margin (own row) | 60 deg | 62.5 to 73.5 deg | gate_loop |
| logic_bench | 0 failures | 0 in 5621 checks over 7 cases, sequencer RTL around the real-number model | logic_bench (RTL and model) |
| logic_reset | 0 unknown outputs | 0 in 226 checks | logic_reset (RTL) |

That CI run ended with SIGNOFF PASS for mirror_array and SIGNOFF FAIL for rhiqcol, whose
one check outside the pending list was the trim-feed fault. model_thresholds passes
without it, but with it the model bench found a threshold outside its window and exited
with an error instead of printing a figure, which signoff does not count as a catch.
Since commit e8849af, which no CI run has seen, the bench counts a threshold outside its
window with the least gap it can have (0.35 LSB) and prints thresholds_outside beside the
figure. On
a patched copy it then gives 0.35 LSB with 12 thresholds outside at tt and 13 at ss
(`signoff sim` of the model bench, model against schematic with the extracted array),
so the row fails with a figure. rhiqcol should
therefore end OPEN, which has not been through CI. The CI run took 110 minutes of wall time
and 695 CPU-minutes on that session's machine (8 cores), 687 of them in ngspice, against a budget
of 150 CPU-minutes: **over budget**, so a 2-core machine would need about 5.8 hours.

The CI run of commit 4317a67 (.ci/run on a clean clone with an empty HOME, 2026-12-26,
on this session's 8-core machine) was stopped after 71 minutes. By then it had spent
551 CPU-minutes in ngspice and had run the ramps, sines, colswing, decision, power, loop and
start-up benches, and every one of them had taken 1.6 to 1.9 times the CPU time of the CI
run of 322af02 (a whole-circuit ramp 34 to 41 CPU-minutes). About 690 CPU-minutes of
benches and faults were still to come, so the whole run would have taken about
160 minutes, past CI's 120: **CI does not fit on this machine**, and the whole CI's time
for this commit is not known. doc/ci_time.rst has the table per bench and run,
the profile of a whole-circuit run and the attempts made. A whole-circuit ramp took 18 to
22 CPU-minutes on that machine. The headroom tables are in doc/headroom.rst, the crossings in
doc/crossings.rst, the layout picture in doc/mirror_array.png, and the datasheet in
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
| scripts/ | netlist generator, conversion measurement (codes, thresholds, DNL, aperture), the model's runner (thresholds, ENOB), trip points, pseudo-random stimulus, CPU table, plots |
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

Set-up and the main job, the whole-circuit ramp at the typical corner (prints codes,
thresholds and DNL, writes doc/ramp_tt_025C_1v80.png):

    bash .ci/setup && make ramp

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
