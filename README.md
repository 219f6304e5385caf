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

The lines marked "extracted array" simulate the mirror array extracted from its layout,
with the other blocks as schematics. Every other line is from the schematic, with the
array's estimated wire loads, and was made before the array was drawn; those rows have not
been run again on the extracted array. The figures come from
`signoff sim signoff/rhiqcol.toml BENCH --corner CORNER --samples 0` runs made here on
2026-12-25, or from a CI run of
the schematic circuit (.ci/run on a clean clone, `signoff run signoff/rhiqcol.toml`, verdict
SIGNOFF OPEN) where a line says "CI run". An earlier CI run was stopped once its rows had been
read, so that the open ones could be listed; the second ran to the end and gave the same
figures. The CI run's own figures are in its log (build/signoff/rhiqcol/report.json).
Open rows and their best figures are listed in signoff/pending. After the active diode
became a folded cascode with d terminated by a diode of dref's own units, the ramp, sine,
random, decision (ss only), power, gate loop, input-step, startup and headroom benches
were rerun, and the rgc_loop, colswing and test-mode benches; trim, dac_loop, sine60 and
the mismatch ramp were not, and their figures are from the circuit before it.

| Row | Limit | Figure | Run |
|---|---|---|---|
| conversion_typical | 0 code errors | 0 of 170, no missing code | ramp, tt_025C_1v80 |
| DNL, nominal devices (no row) | | 0.10 LSB; largest threshold error 0.20 LSB | ramp, tt_025C_1v80 |
| conversion_typical, extracted array | 0 code errors | 0 of 170, no missing code, DNL 0.10 LSB, largest threshold error 0.17 LSB (threshold 1 at 1.21 uA) | ramp, tt_025C_1v80 |
| conversion_ramp, extracted array | 0 code errors | 6 of 170 at ss (DNL 0.30 LSB, threshold error 0.31 LSB): **not met at ss**; 0 at ff (DNL 0.10 LSB). The schematic without wire loads gives 3 at ss | ramp, ss_n40C_1v71 and ff_105C_1v89 |
| array_dnl, extracted array | 0.5 LSB in each of 8 mismatch samples | 0.16 to 0.32 LSB | array, tt, samples 1 to 8 (`signoff run signoff/mirror_array.toml`) |
| dnl_mismatch | 0.5 LSB in each of 8 mismatch samples | 0.70 to 1.11 LSB: **not met** | ramp, tt, samples 1 to 8, CI run (`signoff run`) |
| conversion_ramp | 0 code errors | 2 of 170 at ss (DNL 0.30 LSB, threshold error 0.30 LSB): **not met at ss**; 0 at ff (DNL 0.10 LSB, threshold error 0.20 LSB) | ramp, ss_n40C_1v71 and ff_105C_1v89 |
| conversion_sine | 0 code errors | 10 of 100 at tt, 11 at ss, 22 at ff, aperture 9.9 ns (the fit's limit is 10 ns): **not met** | sine, three corners |
| decision_time | 8 ns | ss: comparator 1 no decision, comparator 8 9.02 and 10.61 ns, comparator 15 7.87 and 7.99 ns: **not met**; tt 3.29 ns, ff 2.05 ns from the earlier CI run | decision, ss_n40C_1v71 |
| column_swing | 50 mV | 6.0 mV tt, 9.6 mV ss, 3.4 mV ff | colswing, three corners |
| power | 2.5 mW | 1.84 mW | power, tt_025C_1v80 |
| rgc_stability | 45 deg | 89.9, 90.4, 89.7 deg | rgc_loop, tt, ss, ff |
| active_diode_stability | 45 deg | 75.0, 74.9, 76.1 deg at 0 uA; 66.3, 64.8, 69.4 deg at 40 uA | gate_loop, tt, ss, ff |
| input_settling | 20 ns | 32.1, 32.1, 37.6 ns: **not met** | input_step, tt, ss, ff |
| input_delay_spread | 0.8 ns | 3.86, 3.78, 4.00 ns: **not met** | input_step, tt, ss, ff |
| gate_loop_margin | 60 deg | 64.8 to 76.1 deg | gate_loop, tt, ss, ff |
| conversion_random | 0 code errors | 5 of 100 at tt, 13 at ss, 16 at ff: **not met** | random, tt, ss, ff |
| input_startup | 0 levels off | 0 at tt, ss and ff | startup, tt, ss, ff |
| trim_full_scale | 0.75 LSB | 0.05 to 0.15 LSB at the three corners, each at -40, 25 and 105 C | trim, CI run |
| sine_60msps (stretch) | 0 code errors | 15 of 100, aperture 8.25 ns: not met | sine60, tt_025C_1v80, CI run |
| sequencer_thresholds | 0.5 LSB | 0.17 LSB, 0 invalid conversions after exit | testmode, tt_025C_1v80 |

One whole-circuit ramp (170 conversions, 4.27 us) took 9 to 11 minutes of CPU here. The
whole CI run took 64 minutes of wall time (313 minutes of CPU, several ngspice runs at
once).
The headroom tables are in doc/headroom.rst; the plot of the typical ramp is
doc/ramp_tt_025C_1v80.png (written by `make ramp`).

## Layout of the project

| Path | Contents |
|---|---|
| spice/ | one leaf subcircuit a file; spice/rhiqcol.sp, spice/mirror_array.sp and spice/encoder.sp are generated by scripts/netlist_gen.py |
| layout/ | the mirror array's layout script for Magic (`make layout` writes build/layout/mirror_array.gds, `make layout-png` its picture doc/mirror_array.png) |
| rtl/ | test-mode sequencer |
| benches/ | ngspice decks and command benches, one per specification row |
| scripts/ | netlist generator, conversion measurement (codes, thresholds, DNL, aperture), trip points, pseudo-random stimulus, CPU table, plots |
| tests/ | tests of the measurement code and the benches' own scripts, the sequencer's testbench, planted faults |
| signoff/ | sign-off configurations (rhiqcol.toml, mirror_array.toml), the locked limits, and the list of open items (signoff/pending) |
| crossings/ | the sign-off configuration with the four crossings added, for runs outside CI (doc/crossings.rst) |
| doc/ | design review, design notes, headroom, crossings, CI time, test mode, ramp and layout pictures |

## Tools

The project needs `signoff`, the sign-off command, on PATH. It judges every row of the
specification from the benches here, and only its last line `SIGNOFF PASS` means signed
off; `SIGNOFF OPEN` means that everything that failed is on the list in signoff/pending.
It also needs ngspice 45 (with XSPICE d_cosim), Icarus Verilog, Magic, Python 3 with NumPy,
and the SKY130 kit under PDK_ROOT. The plot needs matplotlib.

## Commands

Set-up and the main job, the whole-circuit ramp at the typical corner (prints codes,
thresholds and DNL, writes doc/ramp_tt_025C_1v80.png):

    bash .ci/setup && make ramp

Set-up and the tests (the measurement code, the bench scripts and the sequencer):

    bash .ci/setup && make tests

CI (.ci/run) runs the tests, draws the mirror array (`make layout`) and then `signoff run`
on every configuration in signoff/. The whole circuit simulates the array extracted from
that layout, so `make layout` must come before any `signoff sim`.
