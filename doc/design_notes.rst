Design notes
============

Each entry is a failure met while the first cut was brought up, with its cause and
the fix that went in. Runs are schematic runs at tt_025C_1v80 unless named otherwise.

Reference levels
----------------

- The PMOS cascode gate vcp came out at 0.07 V and pulled the x reference follower down
  to 1.11 V. The vcp diode was W/L = 0.42/6, so its VSG at 2 uA was far above the 0.35 V
  target plus one threshold. We shortened it to L = 2 um, which gives vcp 0.375 V and
  xref 1.412 V.
- vcn sat at 0.92 V, which left the NMOS copies' drains near 0.2 V, at the edge of
  triode. The vcn diode was lengthened from L = 3 um to 10 um, moving vcn to 1.25 V
  and the copies' cascode sources to about 0.48 V.
- dref, the active diode's target for d, came out at 0.85 V against 0.95 V. The diode
  was lengthened from L = 2 um to 4 um, giving dref 0.98 V.
- When d's termination became units of dref's own diode, the diode went back to
  L = 2 um to keep the units' gate capacitance small, and its current went from 2 to
  4 uA to hold the same level (dref 0.98 V at tt, 1.01 V at ss, -40 C, 1.71 V).

Auxiliary amplifier
-------------------

- An NMOS differential pair with PMOS diode loads has no room at a 1.45 V input common
  mode: the loads need one PMOS VSG (about 1.2 V) below vdda, which puts the pair's
  drains below its gates by more than a threshold. The auxiliary amplifier became a
  folded cascode with the NMOS pair's drains folded into PMOS cascodes biased from vcp.
- A full-scale column step (benches/input_step.sp, tt) took 69 ns up and 186 ns down to
  settle within 0.25 LSB at the master, against a budget of 20 ns, and the first sine run
  gave 36 code errors (sine, tt, schematic). M1's gate moved at about 2 mV/ns while x ran
  80 mV off its level. The tail went from 4 to 16 uA with the folding sources at 16 uA
  each, and the input pair became W/L = 2/2 in strong inversion so that its gm, and with
  it the loop's crossover, stayed where they were (rgc_loop 61 degrees at 10 MHz, tt).
  The sine still gave 36 errors.
- In a short run of the sine deck, x swung 110 mV peak to peak at 5.2 MHz. With the
  loop crossing over near 10 MHz, the input impedance at x is inductive below the
  crossover (about 1/(gm1 w_A) henry) and rings with the 2 pF column: the current that
  reaches the master runs up to 5% high in amplitude, which no aperture delay takes out.
  Raising M1's current did little by itself: 16 uA more through M1, taken out again at d
  before the master, gave 33 errors.
- The loop was then made slow instead: about 17 pF at M1's gate puts its crossover near
  0.6 MHz (rgc_loop 90 degrees at the three corners). Over the signal band x is held by
  M1 alone, a resistive 1/gm1, and the column only adds a delay of C/gm1. The sine gave
  10 errors, all one code low on rising input under 12 uA: the delay is longer at low
  current (M1 and the master carry less there), and one aperture cannot fit it all. This
  is the best figure so far and stands in signoff/pending.
- The extra 16 uA through M1 comes from 32 units on the test DAC's gate line, whose
  master is held at the units' own VSD, and leaves d through an NMOS sink on iref. With 64
  sink units the master's current at zero input fell from 8.04 to 7.77 uA: at 0.98 V the
  sink units carried 2% more than the iref diode's at 0.69 V (tt operating point). The
  sink has 63 units; the master then carries 8.02 uA.

- The extra current through M1 moved off the test DAC's gate line (idac), which every DAC
  code change kicks, onto its own line (ie), and grew from 16 to 32 uA. A PMOS master at
  the units' own VSD (its cascode at the x reference follower's density, in its own well)
  feeds 16 units into x. It is fed by 128 iref units, and 128 more sink the current at d,
  both under a cascode on vcn, so the two ends come from one current at matched drain
  voltages and d sees one small drain. With the cascode's well at vdda, body effect left
  the master at 0.28 V VSD against 0.38 V at x (tt operating point); the well now sits at
  the cascode's source. M1 went from W = 40 to 120 um to stay near weak inversion at
  72 uA. The input_step bench (schematic) then gave small-step delays of 6.68 ns at 2 uA
  and 4.33 ns at 30 uA at tt (spread 2.35 ns, budget 0.8 ns), 2.01 ns at ss and 2.57 ns
  at ff.
- With 32 uA of extra current and M1 at W = 120 um, the headroom bench (schematic, 32 uA
  on the column) gave M1's gate at 0.221 V at ss, -40 C, 1.71 V (0.168 V before) and
  x - d at 0.160 V at ss, 105 C, 1.71 V (0.167 V before). Whether M1 is still saturated
  there was not checked, and doc/headroom.rst was not regenerated, because only these two
  runs were made.

Input path settling
-------------------

- We reran the input_step bench at tt (schematic) on the circuit as it was, to check the
  causes given for the slow step. The master current overshot to 45.6 uA against
  40.2 uA, 18 ns after the step, and then crept back with a time constant near 10 ns,
  which is the pole-zero pair of the damping network under the crossover. x moved 61 mV
  and came back at about 0.23 mV/ns, so the column's charge returned as a tail of about
  0.46 uA, close to the whole 0.5 uA band on its own. Both causes hold.
- The input_step bench now reads every comparator input through its own 0 V source, so
  settling is judged where the comparators see it. On the circuit of this branch it gave
  56.6 ns at tt, 61.6 ns at ss and 89.1 ns at ff (budget 20 ns). Down steps at ff are the
  slowest because x's servo tail still sits above the band there.

- With the diode-terminated gate loop the whole-circuit runs gave (schematic): ramp 0
  code errors at tt and ff and 2 at ss; sine 10, 11 and 22 errors at tt, ss and ff with
  the aperture fit at its 9.9 ns limit; random 5, 13 and 16 errors. The random bench's
  errors at tt all follow steps of 18 uA or more and lean towards the previous value, so
  they are the 20 ns settling budget missed, not an offset.
- In the decision bench at ss comparator 1 never toggled. The column moves between 0 and
  2 uA at the falling clock edge, 12.5 ns before the sampling edge, and at the lowest
  master current the gate line lags it by about as much: gn at the sampling edges sat
  within 1.6 mV of the middle of its 15 mV swing (scratch run of the decision deck, ss),
  so the copy was near its 1 uA threshold at every decision.

Test DAC master
---------------

- In an input-step run (benches/input_step.sp, tt) the master current kept ringing at
  about 17 MHz, 0.8 uA peak to peak, long after the step, and the DAC master's drain swung
  0.5 V. The OTA that held the master's drain at xref drove the units' gate line directly,
  so the loop had two high-impedance nodes, the gate line (about 4 pF) and the master's
  drain (tens of fF): two integrators and no phase margin. Through xref, which the
  auxiliary amplifier also uses, it moved x by 4 mV in normal operation. The master is
  now diode-connected through a PMOS cascode and the OTA drives the cascode's gate, so the
  master's drain follows it as a source follower. The ringing is gone in the same run.
- The first run of the dac_loop bench, which opens that loop at the cascode's gate, gave
  47, 46 and 61 degrees of phase margin (tt, ss and ff, schematic) with crossovers of 72,
  88 and 42 MHz: met, but with nothing left for the array's wiring. The 0.15 pF capacitor
  on the OTA's output did not set the dominant pole alone. At 0.6 pF (W = L = 8) the same
  bench gives 75, 71 and 82 degrees at 23, 35 and 12 MHz.

- The test-mode bench at tt had read thresholds up to 0.8 uA below the ramp's (0.41 LSB,
  first circuit). After the extra current moved off the DAC's gate line and the input
  path got its own filtered cascode gates, the same bench gives 0.17 LSB, with all
  fifteen sequencer thresholds 0.25 uA under the ideal ones and 0 invalid conversions
  after exit. The bench was not run between those two changes, so we cannot say which
  of them removed the low reading.

Active diode
------------

- A source follower from the error amplifier to gn cannot work with the kit's
  high-threshold devices, because two stacked gate-source drops do not fit between d
  (0.95 V) and ground. The active diode is a five-transistor OTA with gn as its output.
  A triode NMOS (gate at vdda, about 15 kohm) from d to dref lowers the impedance at d,
  so d is the fast node and gn the dominant pole.
- The gate loop then oscillated at about 28 MHz after a 2 uA column step (ramp.sp-based
  step run, clock stopped). With its source near 0.98 V the triode NMOS had almost no
  overdrive and was closer to 70 kohm, which put the d pole on top of the crossover. It
  became a 10 kohm high-resistance poly resistor, and the OTA's tail went from 60 to
  120 uA so that gn still slews fast.
- With the resistor in place, the operating point came out with d near x (1.76 V), M1's
  gate at 0 V and gn at 0.63 V. d above the OTA's input range is a second stable state in
  which the OTA is dead. A long, narrow NMOS follower from d to gn now lifts gn whenever d
  sits a threshold above it; it is off in normal operation.
- Every threshold sat 0.33 uA high in the operating point because the resistor ran from
  d to dref and carried the OTA's offset over 10 kohm out of the master's current. The
  resistor now ends on a 2.5 pF MOS capacitor. The gate loop bench then gave 41 degrees at
  ss, cold, so the resistor was cut to 6.7 kohm (gate_loop bench, 53 to 56 degrees at the
  three corners).

- To take out the pole-zero pair, the damping network became a 6 kohm resistor from d to
  dref, and the OTA a folded cascode with balanced input drains and a gain near 60 dB, so
  that its offset drives only about 0.2 uA through the resistor. At tt this gave 18.6 ns
  up and 33.6 ns down (input_step) and, with the input pair at W/L = 10/0.25 because its
  gate is most of the load at d, 71.8 and 61.7 degrees at 0 and 40 uA (gate_loop). The
  operating point had a third stable state, though. With d collapsed, the resistor drags
  dref down until the OTA's tail starves, and gn stays high. An NMOS follower on dref
  (gate at vcn, then at xref with W = 4 and 40 um) held dref at 0.33, 0.51 and 0.94 V
  at tt, so the widest one worked there, but at ss, -40 C it held dref only at 0.57 V,
  where the input pair is off, and gate_loop found no operating point in normal
  operation. A 1 uA sink on gn moved the collapsed state (d at 0.46 V) but did not remove
  it. The folded cascode was taken out again and the old network is back; the gate loop
  keeps 45.6 to 52.7 degrees at the three corners, at 0 and 40 uA, which meets the locked
  row but not the 60 degree budget. A termination node that cannot be dragged needs its
  own strong source at d's level, which we have not built.

- The folded cascode came back, and the resistor now ends on its own node instead of dref:
  a diode of 20 units of dref's own diode, fed by 20 units of dref's own source at the
  same drain voltage, so that no DC current flows in the resistor at d = dref. With 2 kohm
  (w = 1, l = 6 um) the gate loop gave 57.2 and 43.1 degrees at 0 and 40 uA (gate_loop,
  tt, schematic), under the locked 45 degrees, and the input_step bench gave 27.1 ns and a
  delay spread of 2.51 ns. The diode's own gate (34 um2 at L = 4 um) set a pole near
  120 MHz behind the resistor, and the d pole fell near the crossover.
- Scratch variants of the gate_loop run at tt (0 / 40 uA, degrees): mirror diode and
  output at W/L = 24/1, 58.6 / 45.3; resistor at 4 kohm, 52.1 / 37.9; termination units at
  L = 2 um (dref's diode too, at 4 uA per unit, so d keeps its level), 61.6 / 49.3;
  resistor at about 1 kohm, 65.2 / 53.8; about 0.5 kohm, 68.3 / 57.7; no resistor, the
  diode of 10 units at d itself, 70.3 / 60.2; 14 units, 77.1 / 69.5. Every step that
  lowered d's impedance bought phase and cost crossover.
- The circuit kept has no resistor. d is held by 12 diode units of dref's own geometry
  (W/L = 0.42/2, 4 uA each), fed by 24 units of dref's source, and the OTA's reference is
  dref itself, which nothing at d loads. A collapsed d can then no longer take the
  reference down with it, and the third stable state is gone: the startup bench finds
  every level of the input path in place at the three corners (input_startup, 0 wrong
  levels, schematic). The gate loop keeps 66.3 and 75.0 degrees at tt, 64.8 and 74.9 at
  ss and 69.4 and 76.1 at ff (40 and 0 uA), with crossovers of 13 to 32 MHz.
- The first headroom run of this circuit read the master at 9.09 uA at zero input against
  8.06 uA before. A transient of two clock periods showed the master's current swinging
  from 7.75 to 9.26 uA within each period, and d dipping 15 mV while the latches were
  active. The comparators kick vcn and vcp at every clock edge, and the cascodes of the
  extra current through M1 (the sink at d and the PMOS master's feed) passed those kicks
  to d, where the fast loop now follows them. The input path now takes its cascode gates
  through its own RC filters (55 kohm and 1.6 pF each), and the same transient gives 8.17
  to 8.40 uA.
- The full-scale step is now limited by the loop itself, not by a pole-zero pair. At tt
  an up step slews gn at about 14 mV/ns (the OTA's 120 uA tail on the gate line) and
  lands in about 25 ns with a 0.5 uA undershoot, and a down step ends on the loop's time
  constant at low master current (about 6 ns). Tripling M1's gate capacitor to slow the
  auxiliary loop's tail changed neither (33.1 ns, scratch input_step run at tt).
- The loop cannot reach the 20 ns and 0.8 ns budgets with this master. Its crossover
  follows the master's gm, which changes about 1.9 times from 8 to 40 uA, and the phase
  that is left at the higher crossover comes mostly from the master itself (W/L = 10/4 at
  8 uA has gm of about 98 uS against about 230 fF of gate, a transit frequency near
  70 MHz) and from the pole at d. Keeping 60 degrees at 40 uA holds the crossover near
  28 MHz there, so it is near 15 MHz at zero input, and the small-step delay runs from
  10.6 ns at 2 uA to 6.7 ns at 30 uA (tt). A spread of 0.8 ns would need a crossover above
  about 100 MHz at the lowest current. More OTA current raises the slew rate but not the
  crossover limit, and would take the power over its 2.0 mW budget.
- At the crossings the gate_loop bench gives 57.3 and 69.5 degrees (40 and 0 uA) at ss
  with 105 C, where M1 keeps only 24 mV over its saturation voltage, and 69.9 and
  77.3 degrees at ff with -40 C and 1.71 V. The ss, 105 C crossing misses the loop's own
  60 degrees and stays listed as open. The startup bench finds every level in place at
  both crossings.
- The planted fault (m and mult left off the termination's feed and diode) takes the
  gate loop to -10.6 and -25.2 degrees at tt, -11.8 and -29.7 at ss and -6.2 and
  -18.4 at ff (0 and 40 uA, scratch runs of the gate_loop deck with the patched netlist).

Comparator
----------

- In the first whole-circuit ramp every threshold from 7 up fell at about 18 uA. The
  latch's input node is the difference-current node itself, so it swung rail to rail in
  every decision. The copies' cascodes and copies dropped into triode, and their channel
  charge kicked the shared gate line by about 0.1 V each cycle, so d collapsed to 0.15 V.
  The comparator became a preamplifier inverter on in followed by a separate latch on nb
  and n2, with clamp followers on in (NMOS on vcn, PMOS on vcp) that hold it inside the
  window where copies and legs stay saturated.
- The next ramp had no missing codes and a DNL of 0.10 LSB, but every threshold sat about
  1.3 uA high. A comparator alone with an ideal input current showed the wide NMOS clamp
  (W = 16 um, gate at vcn) leaking into in near the decision, 0.4 V above the point where
  it is meant to clamp. The clamp is now W = 2 um.
- Moving both reset switches onto in, to balance their charge on nb and n2, left the
  latch unreset: a 6 kohm path through in could not overpower the latch, and nb and n2
  stayed at 1.49 V and 0.26 V through reset, so every decision repeated the previous one.
  The latch switch is back across nb and n2 and wide (W = 2 um), and two half-size dummy
  devices on n2 take the same charge as the in-nb switch puts on nb. The comparator alone
  then showed reset levels within 1 mV of each other and an offset near +0.1 uA.

- The first CI run's eight mismatch samples of the ramp gave \|DNL\| of 0.70 to 1.11 LSB.
  A comparator alone (ref_bias, clock_driver and one comparator, ideal input current
  ramped over 40 conversions, tt, kit mismatch on, seeds 1 to 10; a scratch run, not a
  bench) tripped at 0.19 uA mean with a spread of 0.77 uA (1 sigma), against 0.07 uA in
  the plan's budget. With the four latch devices and the latch dummy at twice their width
  and length the spread fell to 0.24 uA but the mean moved to +1.5 uA; a preamplifier at
  twice its size no longer tripped within +-2 uA. The latch has to be enlarged and its
  balance redone; dnl_mismatch stays open until then.

Mirror array layout
-------------------

The array is drawn by layout/mirror_array.tcl (``make layout``) from the kit's Magic device
generators, one guarded device per unit, and is placed in six groups from the bottom up:
the trim switches, the trim feed grid, the NMOS copies with their cascodes, the PMOS
cascodes, the bias legs and the threshold grid. Every grid is common centroid. Its cells
are paired through the grid's centre, the pairs are dealt out so that each leg spreads
evenly, and a dummy unit closes every row and a dummy row every grid. The NMOS copies and
the bias legs are split into two half-width units for this, which LVS merges back. A leg
with an odd count keeps one unit unpaired in the pairs nearest the centre, so its centroid
is off by at most 0.17 of a unit pitch (0.5 for leg 1, a single unit). Each drain rises in
metal 3 to its own metal 2 track in the channel above its row, and every track runs right
to one metal 3 spine per net. The comparator inputs have their spines just right of the
cascode rows, two pitches apart, and all other spines stand right of the widest grid.

The array's own row (array_dnl, benches/array.sp, extracted, ``signoff run
signoff/mirror_array.toml``) gave a largest absolute DNL of 0.16 to 0.32 LSB over its eight
fixed-seed mismatch samples at tt, against 0.5 LSB. The shielded drawing gives 0.18 to
0.41 LSB (CI run of 322af02, extracted). Extraction numbers its devices afresh, so the same
seeds now draw other mismatch, and the whole-circuit ramp's sample 2 (schematic with the
extracted array) went from 0.30 LSB in the CI run of 542b6cd to 0.4985 LSB in that of
322af02. With nominal devices the same bench
gives 0.002 LSB at tt and 0.017 LSB at ss and ff, with threshold 15 at 29.00, 28.77 and
29.14 uA (``signoff sim signoff/mirror_array.toml array --samples 0`` at the three
corners). The whole-circuit ramp with the extracted array (``signoff sim
signoff/rhiqcol.toml ramp --corner tt_025C_1v80 --samples 0``) converted all 170 inputs
with no code error and no missing code, with a DNL of 0.10 LSB and threshold 1 at 1.21 uA,
the largest threshold error at 0.17 LSB. At ff_105C_1v89 the ramp also had no error (DNL
0.10 LSB), but at ss_n40C_1v71 it had 6 code errors, with a DNL of 0.30 LSB and threshold
15 at 29.49 uA. The schematic of the same circuit without the array's wire loads had 3
errors there (DNL 0.40 LSB), so conversion_ramp is open at ss with or without the layout.
The CI run's 0 errors at ss were on an earlier input path.

The decision bench at ss_n40C_1v71 is slower with the extracted array. Comparators 8 and 15
take 8.43 and 7.73 ns (7.03 and 7.23 ns on the schematic without wire loads), and
comparator 1 no longer toggles with 1 uA either side of its ideal threshold, so the row
gives no figure. Every comparator input now carries 37 to 41 fF of wiring, which is the
likely cause, since the latch weighs its own mismatch against the charge on its input
(rhiqcol architecture, Comparator). We have not checked this with a run. The row was open
before the layout too.

- Guard rings with metal on two adjacent sides failed Magic's own DRC at the corners
  (mcon.2, mcon.1) in a single generated device. The rings now carry metal on the top and
  bottom only, and sources on the ring's net are tied to the top side.
- Abutted units shared their guard rings, but the two rings' contacts did not line up and
  gave thousands of ct.2, licon.2 and m1.1 errors. Units now stand 0.5 um apart ring to
  ring, close enough that their wells merge and far enough that taps and contacts stay
  apart.
- The PMOS cascodes differ in width, and their wells left notches that broke nwell.2a.
  That row keeps 1.8 um between rings, and each group keeps 2.4 um from the next.
- In the first drawing every spine stood right of the widest grid, so each comparator
  input ran about 130 um of track in each cascode channel, and the inputs' spines were
  neighbours. The inputs came out at 60 to 70 fF, about 12 fF of it to the neighbouring
  inputs. In the whole-circuit ramp at tt, whose steps are 0.2 uA, threshold 1 moved from
  0.60 uA (schematic, no wire loads) to 1.41 uA, and threshold 15 from 29.09 to 28.89 uA.
  The inputs' spines now stand just right of the cascode rows, two pitches apart, which
  brought the inputs to 37 to 41 fF and threshold 1 back to 1.21 uA.
- The inputs still coupled to each other and to the next comparator's cascode nodes
  through the cascode rows' channels, where the tracks of in_k, c_k and p_k alternate:
  in1 had 4.3 fF to p2, 4.2 fF to c2 and 2.7 fF to in2, and 17.5 fF in all to nets other
  than its own leg, copy and the rails. While the other fourteen inputs move during T_int,
  this charge reads as a current. In a deck of the model bench's windows at trim 8 (tt,
  run by hand, schematic with the array extracted at commit 96b5422), threshold 1 sat at 1.21 uA against 0.80 uA from the DC sweep. The same
  deck gave 0.81 uA with those capacitors moved to ground, and also with comparators 2 to
  15 replaced by sources at the reset level. Holding vcp and vcn stiff (or adding 4 pF to
  each) changed nothing, and holding ibm moved threshold 1 down by one 0.2 uA step. The
  cascode rows now have a rail line (vss, or vdda in the PMOS row) between every two
  tracks, at a track pitch of 1.0 um instead of 0.8 um, and a vss spine stands beside each
  input spine. in1 now has 6.5 fF to other nets, 1.8 fF of it to the other inputs where
  their tracks cross the input spines. In the same deck with the array extracted from the
  shielded drawing (commit 10062d2) threshold 1 sits at 1.01 uA,
  thresholds 2 to 5 and 11 to 14 within 0.02 uA of the DC sweep and threshold 15 0.19 uA
  above it.
- The array bench first swept the column in 0.25 uA steps and took over 10 minutes a
  sample, because ngspice under signoff fell back on gmin stepping at every point. It
  now takes 2 uA steps, which gave the same thresholds within 0.001 uA.

Extracted wiring capacitance against the estimates it replaces, summed over every
capacitor on the net (to the rails and to other nets), from ``signoff run
signoff/mirror_array.toml`` (parasitics "c") on the shielded drawing, commit 10062d2:

===========  =============  ==============  =================
Net          Estimate (fF)  Extracted (fF)  To the rails (fF)
===========  =============  ==============  =================
gn           300            125             104
vbt          150            799             573
ibm          150            161             125
in1 to in15  20             49 to 56        38
fs0 to fs4   none           33 to 134       10 to 34
===========  =============  ==============  =================

vbt is the threshold master's gate line, which runs over all eight rows of the threshold
grid. The gates of its 254 units (6 um2 each) still load it far more than the wiring. The
comparator inputs carry about 30 fF more than the estimate, most of it to the shields, and
1.8 to 2.0 fF to the other inputs (about 7 fF before the shields).

Comparator with preamplifier and NMOS latch
-------------------------------------------

The comparator was redesigned so that its offset is set ahead of the latch. While phi
is low, in and the preamplifier's output nb are tied together at the preamplifier's
own trip point (a CMOS inverter), which takes the difference current, and a sampling
switch copies the same level onto nr. When phi rises both switches open, in integrates
the difference current and the preamplifier drives nb away from nr. An input pair
turns nb - nr into an imbalance of the precharged latch nodes on and op, and T_int
later phid fires a cross-coupled NMOS pair with its own tail. The preamplifier's
offset stays in the sampled level, the latch's offset is divided by the preamplifier's
gain, and the latch's kickback lands on nb and nr but never on in. The latch's
precharge ends at phi, with the release of the input. Two inverters and a NOR SR
latch hold t through reset.

T_int comes from the clock driver: a 2 uA copy of iref, with its own PMOS diode, charges
a small node from the rise of phi, and two inverters square it into phid and phidb.
phidb switches the input pair off once the latch fires, so the comparator draws no
static current apart from its preamplifier.

Figures of the comparator, schematic, from the circuit of this commit unless a line
says otherwise:

=============================================  ==========================  ==========================================
Figure                                         Value                       Run
=============================================  ==========================  ==========================================
trip offset, 30 mismatch samples, tt           -0.104 uA, sigma 0.047      ``make comparator30`` (comparator_trip)
trip offset, nominal devices                   -0.11 uA tt, -0.51 uA ff    comparator_trip, samples 0
trip point, nominal devices, ss                near +0.59 uA, see below    comparator_trip, samples 0
decision, 1 uA overdrive, comparator alone     tt 3.24, ss 3.87, ff 2.04   comparator_decision, slower sign, ns
decision, whole circuit, ss                    comparator 15: 3.93 ns      decision, ss_n40C_1v71
power, whole circuit                           1.42 mW                     power, tt, before the last two changes
=============================================  ==========================  ==========================================

At ss the trip bench's post stops on a single reversal at the trip point (low at
15.58 uA, high at 15.60 uA, low again at 15.62 uA, then high), so no figure is printed
there; the trip point sits near 15.6 uA. The systematic offset thus moves from -0.5 uA
at ff to +0.6 uA at ss. It is common to all fifteen comparators, so it shifts the
thresholds together, but it adds to the input path's own shift between corners.

The trip bench (benches/comparator_trip.sp) steps comparator 8's column current by
0.02 uA per conversion, so a single trip point is resolved to 0.02 uA. Its leg and copy
are the array's cascodes fed by ideal currents, so only the comparator, its bias and the
clock carry mismatch.

Whole-circuit ramp with the redesigned comparator (ramp, tt_025C_1v80, schematic,
``signoff sim ... ramp --samples 8 -j 2``): nominal devices give 0 code errors and a
largest \|DNL\| of 0.10 LSB. Of the eight fixed-seed mismatch samples, samples 1 to 7
finished before the deadline of this work and sample 8 did not run:

- largest \|DNL\| per sample, in order: 0.30, 0.30, 0.30, 0.30, 0.20, 0.20, 0.20 LSB (limit 0.5)
- code errors per sample: 0, 1, 0, 0, 0, 0, 0; the one in sample 2 is a threshold 0.375 LSB low

The ramps at ss_n40C_1v71 and ff_105C_1v89 were not run with this comparator, and
``make mismatch30`` (30 whole-circuit ramps) was not run, because neither would have
finished in time.

Failures met on the way, all schematic runs:

- A latch fired at the rise of phi, comparing nb with in directly, kicked in by about
  14 mV through its input devices' drain capacitance, and the preamplifier amplified
  that kick (comparator_trip, tt). The latch now compares nb with the sampled nr.
- With the latch's NMOS input pair in series with the regenerating pair, as in a
  StrongARM latch, the pair's gates sit near 0.6 V at ss, -40 C, 1.71 V and carry too
  little current: with 2 uA of overdrive comparator 8 alone had not decided 9 ns after
  the edge (a run of the comparator_decision deck, ss). The input pair now only discharges on and op during T_int, and the regenerating
  pair has its own tail, with its gates starting at the supply.
- The first ramp of the T_int delay switched its current copy on and off at the copy's
  source. That kicked the copy's gate line by 0.1 V and halved the ramp current. The
  copy now runs all the time and is sunk by a switch to ground while phi is low.
- With the SR latch loaded straight onto on and op, whichever latch output was low
  kicked its input up through the gate-drain capacitance as on and op fell in T_int, so
  decisions leaned toward the previous one, and 1 uA below the threshold was decided
  high (comparator_decision, tt). Two inverters now sit between the latch and the SR latch, and
  they start every cycle from the same state.
- ngspice resolved the latch the wrong way in some cycles. The regenerating pair
  settled in about 40 ps, and with the benches' 1 ns maximum step the trip bench gave
  decisions that did not follow the input at tt and ss, also with a 0.1 ns maximum step.
  A 0.05 ns step gave a clean trip point at tt (14.77 uA). Two changes went in: trtol=1
  for every simulation (``[spice]`` in signoff/rhiqcol.toml, which gave the same 14.77 uA
  at a 1 ns maximum step), and a slower regeneration through a long tail device and an
  8 fF MOS capacitor on on and op, after which ss was clean as well.
- The charge that the auto-zero switch left on in was amplified into a mean offset of
  -0.29 uA (10 samples, tt, W = 0.84 um). The switch is now the smallest device, and its
  charge on nb is deliberately not matched on nr, because it pulls the other way. The
  mean then came to -0.03 uA (10 samples).
- The spread came mostly from the latch. Input pair at W/L = 1/0.15: 0.21 uA sigma;
  at 2/0.3: 0.13 uA; with the regenerating pair also at 2/0.3: 0.086 uA (10 samples
  each, tt).
- In the whole circuit at ss, comparators 1 and 8 never toggled in the decision bench,
  with the T_int copy at 8, 4 and then 2 uA. The bench switches the column current at the
  falling clock edge, and at ss the input path delivers it to in only near the end of
  reset, so the preamplifier has to build nb - nr from in's slow ramp alone. At ss,
  -40 C the preamplifier, sitting at its trip point with little current, did not follow
  (nb stayed within a few mV of nr until the latch fired). With the preamplifier at
  twice its width comparator 8 decided in 3.86 and 4.01 ns, and the mismatch spread over
  30 samples was 0.040 uA with a mean of -0.145 uA (``make comparator30``).
- That circuit failed the mismatch ramp (ramp, tt, samples 1 and 2; nominal devices
  gave 0 code errors and 0.10 LSB DNL). Comparators 10, 11, 13 and 14 held t high at low
  input for the first 5 (sample 1) and 29 (sample 2) conversions, so no threshold could
  be read. With a large positive difference current nb falls to ground and nr, then
  sampled from nb, sat near 0.5 V because the auto-zero switch dropped 0.27 V. Neither
  input device conducted, and the latch decided on its own offset. nr now samples in,
  and a 420 ns run of sample 2's deck showed every t low. The switch charge on in then
  moved the mean offset to -0.32 uA (10 samples), and the shorted dummy XMdb on nb
  brought it back to -0.09 uA with a spread of 0.052 uA (10 samples).
- With nr taken from in, comparator 8 again does not toggle at ss in the whole-circuit
  decision bench, while comparator 15 decides in 3.87 and 3.93 ns. Comparator 1 has not
  toggled at ss in any version, because its input is not settled at the edge. Both are
  open, see signoff/pending.
- The nominal trip runs from -0.53 uA at ff to +0.59 uA at ss (design review K1). We
  tried more capacitance on nr, as K1 suggests, in runs of the comparator_trip deck by
  hand (schematic, at commit 5a692b3's circuit) with the input wiring at 50 fF (the shielded array's figure) instead of 20 fF.
  With 20 fF the trip sits at -0.03, +0.65 and -0.39 uA (tt, ss, ff). An ideal 50 fF on nr
  gives +0.27, +0.93 and +0.87 uA, and 150 fF gives +0.35, +0.99 and +1.09 uA. So the
  sampling switch's charge on nr was offsetting part of a larger error from the charge on
  in and nb, and that error also depends on the corner. More capacitance alone narrows
  the spread from 1.04 to 0.66 uA but moves every corner up, and it is not in the
  circuit. The charge on in and nb has to be matched as well, for example by a replica.

Comparator with a matched half
------------------------------

The plan's comparator with a reference that matches the input side replaces the comparator
above, and with it trtol=1 leaves the configuration. It was built in commits 1ad3690 to
fcda2d9 and lands with the slower latch described at the end of this section. Each half is an NMOS common-source preamplifier with a PMOS
load from a line vbl of its own. While phi is low a switch makes it a diode that takes the
difference current, so in resets one VGS above ground, at 0.9 to 1.05 V over the corners
and crossings. The matched half has the same devices, no input current and a 54 fF MIM
capacitor for the array's wiring. A double-tail latch compares nb with nbr. All figures
below are schematic runs of comparator 8 alone (comparator_trip and comparator_decision
decks, or copies of them with nodes saved) unless a line names the whole circuit.

What worked:

- The nominal trip moved from +0.59 uA (ss) and -0.53 uA (ff) to within 0.03 uA at tt, ss
  and ff and within 0.07 uA at the four crossings (commit 695e836), because switch charge
  and feedthrough now land alike on both halves.
- The trip bench gave the same decision in every conversion at ngspice's default tolerance,
  at trtol=1 and at a 20 ps maximum step, at tt and ss (commits b31d59d and 695e836). At
  ff one conversion next to the trip differed. At ss, -40 C and 0.2 uA, nb - nbr was 80 to
  90 mV and on - op 300 to 400 mV when phid fired (20 ps step, commit 695e836).
- Decision at 1 uA: 3.7 to 4.0 ns at tt, 4.2 to 4.4 ns at ss and 3.6 to 3.8 ns at ff alone,
  and 3.8 to 4.5 ns for comparators 1, 8 and 15 in the whole circuit at tt and ss with the
  decision bench of this commit, comparator 1 at ss included (commit 695e836).
- Thirty mismatch samples gave a sigma of 0.063, 0.011 and 0.086 uA at tt, ss and ff
  (commit b31d59d, make comparator30). At tt and ff, 3 and 2 of the samples gave no trip
  point, because one decision reversed within 0.02 uA of it, so those figures rest on 27
  and 28 samples.

What failed, and why:

- A StrongARM latch fired at phid, with the input pair's gates at nb and nbr, resolved
  1.2 uA of overdrive the wrong way at the default tolerance. ngspice took 0.5 to 0.75 ns
  steps through the 0.1 ns regeneration, because its truncation check scales with the
  capacitor currents and lets small nodes jump. A 20 ps step gave a clean trip point. The
  latch became a double tail whose input pair builds the imbalance during T_int, with the
  PMOS pair cut until phid and regeneration slowed to about 0.5 ns.
- With the input pair cut at phid by phidb the abrupt edge still flipped conversions near
  the trip at tt and ff. Leaving the pair on and letting on and op cut its tail once either
  falls made the three settings agree.
- The mismatch came from places other than expected. Doubling the latch's devices changed
  nothing, while the PMOS loads' current mismatch, through the preamplifier's reset level,
  set 0.16 uA at ss until the loads became long devices at high VSG (0.011 uA). The reset
  switches' charge set about 0.07 uA at tt until they were made longer.
- A first review (C1 in the design review) found memory. After a large difference current
  in sat on its clamp, 0.34 V or 1.42 V, and the 4 uA diode could not bring it back within
  the 12.5 ns reset, so the next trip moved by up to 2.5 uA. With 8 uA per half, clamps on
  lines vcl and vch that track the reset level through replicas of the preamplifier (knees
  0.1 V under and 0.15 V over), and the loop closed again once the latch had decided, the
  trip after two conversions at -31 to +29 uA stayed within 0.05 uA at tt, ss and ff (a
  version between commits 695e836 and fcda2d9, not committed).
- A second review (D1 to D8 in the design review) then found that those clamps leak 0.3 to
  0.5 uA at the reset level at ff, 105 C, so their mismatch set a sigma of 0.25 uA, and
  that the vbl and vcl feeds had no headroom at ss, -40 C. With the knees moved about
  0.2 V away and the clamps made longer (commit fcda2d9) sigma was 0.099 uA at tt and
  0.135 uA at ff (16 samples), and the memory returned: up to 0.35 uA at ff and 0.8 uA at
  ss, 105 C after -31 or +29 uA.
- In the whole circuit the tt ramp gave 3 and the ss ramp 4 wrong codes with commit
  695e836. Each lost one output bit of a code far from any threshold (5 read as 1, 9 as 8,
  15 as 7). A rerun of the same deck up to the first error with more nodes saved did not
  repeat it, and showed t5 of a comparator 0.9 uA from its threshold dropping for 1 ns
  after phid before it recovered. We read this as fifteen latches firing together at phid
  inside ngspice's 0.5 to 0.7 ns steps, which the comparator alone did not show, and kept
  the comparator off main.

- With regeneration slowed further (commit fcda2d9 with the latch tail XMt at W/L =
  0.42/4, the MOS capacitors at W/L = 2/2 and the header devices at L = 1) the whole-circuit
  ramp gave 0 code errors at tt and at ss, with a largest DNL of 0.10 LSB, and the decision
  bench gave 5.25 to 6.03 ns at ss for comparators 1, 8 and 15 (signoff sim, schematic with
  the array extracted). Comparator 8 alone decides in 4.5 to 5.0 ns at tt and 5.3 to 5.8 ns
  at ss, and trips at -0.01 uA at tt. The ramp at ff, the mismatch samples and the other
  rows were not run with it.

The slower latch is the one on main. Its own runs (`signoff sim`, schematic comparator with
the array extracted, default tolerance, commit of this text):

- comparator_trip: trip offset -0.01, +0.01 and -0.01 uA at tt, ss and ff, and within
  0.01 uA at the four crossings (doc/crossings.rst).
- The same bench at trtol=1 and at a 20 ps maximum step gives the same decision in all 151
  conversions at ss. At tt and ff one conversion differs, the one that lies within 0.01 uA
  of the trip point (15.00 uA at tt, 14.98 uA at ff), and the trip point moves by 0.02 uA.
- comparator_decision at 1 uA: 5.25 to 5.81 ns at ss, 4.51 to 5.03 ns at tt and 4.43 to
  4.96 ns at ff. At the ss, 105 C crossing it takes 6.36 ns, over the comparator's own
  6 ns budget but inside the whole circuit's 8 ns.
- Thirty mismatch samples (make comparator30): sigma 0.087, 0.040 and 0.102 uA at tt, ss
  and ff, means -0.03, -0.01 and -0.05 uA, every sample with a trip point.
- Gain before the latch, read from a copy of the ss comparator_trip deck with the internal
  nodes saved (default tolerance), at the rising edge of phid:

  .. list-table::
     :header-rows: 1
     :widths: 30 35 35

     * - Input less trip
       - nb - nbr
       - on - op
     * - -0.2 uA
       - -92 mV
       - +257 mV
     * - 0
       - -4 mV
       - +16 mV
     * - +0.2 uA
       - +79 mV
       - -273 mV
     * - +0.4 uA
       - +151 mV
       - -461 mV

- The decision bench (whole circuit): 5.25 to 6.03 ns at ss and 4.59 to 5.38 ns at ff.
- The ramp: 0 code errors at tt, ss and ff, DNL 0.10 LSB.
- The power bench gives 2.25 mW at tt, against 1.84 mW with the old comparator. The two
  8 uA preamplifier halves of each comparator draw about 0.43 mW over the fifteen.

One whole-circuit run lost an output bit. In mismatch sample 1 of the tt ramp with the
Sparse solver, d2 fell about 3.8 ns after the rising clock edge, while ck was high, so the
conversion at 13.34 uA read 2 instead of 6. That is the time at which the latches fire and
t8 of that sample flips. The same deck with KLU gave the right code at every conversion,
and a rerun with Sparse up to that conversion with the encoder's flip-flop nodes saved did
not repeat it. In the rerun b2, ckb and cki ring by up to 0.1 V for about 3 ns after their
edges, which is the trapezoidal rule's ringing, and the flip-flop's master stayed closed.
The cause is not found, so the case stands in signoff/pending (output_bit_glitch).

The clamps still leave memory after a large step. Two conversions at a difference current
of -31 to +29 uA move the next trip by +0.55 to -0.75 uA at ss, 105 C, 1.71 V and by +0.35
to -0.15 uA at ff, 105 C (comparator 8 alone, schematic, a scratch bench of the design
review's kind). The clamp whose leak at the reset level
stays under 0.02 uA while its knee stays within 0.15 V is not found yet. The input path's
issue has to find its power elsewhere, since the comparators now take 0.4 mW more.

Benches
-------

- The first CI run with the matched-half comparator (commit 9f80486) lost four ngspice runs
  to the kernel's out-of-memory killer: trim at ss, the test-mode deck and a model window
  deck at ss gave no figure. A whole-circuit deck holds about 1.9 GB, and the trim, model
  and test-mode benches each ran two or three decks of their own at once on top of
  signoff's eight jobs, so about twenty were alive in 24 GB. The trim bench now runs its
  decks one after the other and the model bench its windows one at a time, and the next
  run (bdf5810) finished with no run killed.
- The sine benches wrote their waveform from 205 ns, less than the 10 ns that the
  aperture fit looks back before the first sampling edge at 210.25 ns, so the
  measurement stopped with "before the start of the file". They now write from 195 ns
  (sine60 from 130 ns).
- The power bench averaged par() expressions inside .control, which ngspice's meas does
  not read there; the powers are now vectors made with let.
- The column-swing bench destroyed its first run's results before it used them; the zero
  level is now kept in a variable.
- Command benches get from signoff the netlist of their own cell only (test_dac for the
  test-mode bench, mirror_array for trim); the other leaves now come from spice/
  (scripts/leaf_netlist.py).
- With a 1 ns maximum step and the default truncation tolerance, the whole-circuit ramp at
  ss gave 31 code errors where the deck without a maximum step gave 9 (current circuit,
  extracted array, `signoff sim`), and the first circuit had shown 4 against 0. The latch
  decides within a fraction of a nanosecond, and a step across that instant resolves it
  from the solver's step. trtol=1 brings the ramp back within one conversion next to a
  threshold, at 21 CPU-minutes against 25 for the old deck (doc/ci_time.rst). The latch
  needs decision margin that does not depend on the step (design review, K3).
- The array bench swept the column from 0 to 32 uA, and in mismatch sample 2 (tt) the
  offset common to all thresholds put threshold 1 under 0 uA, so the bench found no
  threshold 1 and gave no figure. It now sweeps from -6 to 38 uA. The same offset gives
  up to 1.05 LSB of threshold error in the whole-circuit mismatch ramps (design review,
  I2).
- Device bypass with KLU made the ramp 1.6 times faster on a 12-conversion slice, but in
  the whole ramp at tt and at ss (`signoff sim`) the operating point settled with vbp at
  0.21 V and 0.23 A drawn from vddd, and every code was wrong. The same deck gave the right
  point when run again by hand, so the option makes the operating point depend on the run.
  It was dropped (doc/ci_time.rst).
- The model bench first took the test DAC's step at codes 0 and 80. Code 80 is 40 uA, past
  the array deck's column sweep, so the bench could not map it to a column current and
  stopped. It now uses codes 0 and 64.

Model
-----

The first model bench at tt (`signoff sim`, extracted array, commit debd129) found
thresholds 4 to 15 within 0.05 LSB of the model at trim 8, the grid of its windows, but
thresholds 1, 2 and 3 0.50, 0.30 and 0.30 uA above it, so the figure was 0.25 LSB against
the 0.2 LSB limit. At ss (commit d05820f) the low thresholds sat up to 0.50 uA above and
thresholds 12 to 15 0.30 uA below the model, and at ff thresholds 1 and 2 0.30 uA above and
12 to 15 0.50 uA below, 0.25 LSB at both. The model's offset and errors come from the
array's DC sweep, plus one comparator's trip, and neither the comparator (0.13, 0.09 and
0.09 uA low at thresholds 1, 8 and 15 with its own leg and copy) nor the comparator inputs'
hold level in the sweep (0.7 V or 0.9 V, at most 0.03 uA) explained the gap. The cause was
the array's layout. The fourteen other comparator inputs couple into each input through
the drawn tracks while they move during T_int, which no DC sweep sees (Mirror array
layout). With rail lines between the cascode rows' tracks and ground spines beside the
input spines, the bench gives 0.15 LSB at tt (threshold 1 0.30 uA and threshold 15 0.30 uA
above the model, all others 0.10 uA above), 0.15 LSB at ss and 0.05 LSB at ff (`signoff
sim` of the model bench at each corner, extracted array, commit 10062d2).

A threshold that lies outside its window used to stop the bench with an error, so the
trim-feed fault, which moves twelve thresholds out of their windows at tt, gave the row no
figure, and signoff counted no catch (CI run of 322af02). The bench now counts such a
threshold with the least gap it can have, 0.35 LSB for a window of 0.3 LSB either side,
and prints how many there were (thresholds_outside), so the figure is then a lower
bound. A wider window for each would measure the gap, but at about 25 conversions a
threshold it would add tens of CPU-minutes to every corner of the fault's run.

The model's ENOB on a 0 to 31 uA sine near Nyquist is 2.57 bits at tt (model, CI run of
322af02), because the delay table (10.4 ns at 2 uA, 6.7 ns at 30 uA)
turns the slope of the sine into an error of several LSB, as the sine bench sees on the
transistors.

Leaner encoder
--------------

The encoder registers d[3:0] in four static master-slave flip-flops, each with its own
two clock inverters, 24 devices a bit and 96 of the encoder's 298. We tried a true
single-phase clock (TSPC) flip-flop in their place (nine devices and the output inverter,
no clock inverters) to shorten the whole-circuit runs. It gave no saving, so the encoder
is unchanged and the other candidates (one clock-phase pair shared by the four
flip-flops, a C2MOS register) were not built.

Every figure below comes from a 30-conversion slice of benches/ramp.sp: the same ramp
reaching 33 uA at the 30th written edge (935.25 ns), the transient stopped at 975.25 ns,
and the header, model library and extracted array written by `signoff sim` for the
corner. The encoder sits on its own vddd source. These are schematic runs with the array
extracted, one ngspice thread each, on commit ae2d673 and a shared machine with a load
of 8 to 13. The same deck took 346 and 315 CPU seconds in two runs, so candidates were
run in pairs at the same time and judged by ngspice's time point and iteration counts
(`rusage all`).

.. list-table:: Slice at tt_025C_1v80
   :header-rows: 1

   * - Encoder
     - CPU (s)
     - Analysis (s)
     - Matrix load (s)
     - Time points
     - Iterations
   * - as committed (pair 1)
     - 346
     - 235
     - 158
     - 3643
     - 17540
   * - TSPC first cut (pair 1)
     - 352
     - 243
     - 166
     - 3651
     - 17240
   * - as committed (pair 2)
     - 315
     - 211
     - 143
     - 3643
     - 17540
   * - none, d[3:0] tied to vss (pair 2)
     - 239
     - 164
     - 113
     - 3576
     - 16771

The TSPC encoder gave the same 30 codes as the committed one at tt and left the time
points where they were. The flip-flops' clock edges fall where the clock driver and the
latches already hold the step small, so they add no time points. Without any encoder the
slice took 24% less CPU time, but with only 2% fewer time points. The saving lies in the
expansion of the kit devices and in the matrix load, which grow with the device count.
The flip-flops hold a third of the encoder's devices, so even removing them outright
would save about 8% of the slice, under the 15% we set as the bar. A cheaper encoder has
to come from fewer devices in the bubble correction and the one-hot to binary logic.
Note that doc/ci_time.rst's 40% of the transient was the share of the whole encoder, not
of its flip-flops, and on this slice that share is 22% of the analysis time.

The committed encoder at every corner, from the same slice:

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU (s)
     - Clock to output (ns)
     - Latest b[3:0] after ck (ns)
     - Encoder supply (uA)
   * - tt_025C_1v80
     - 448
     - 0.65 to 0.71
     - 5.30
     - 6.49
   * - ss_n40C_1v71
     - 520
     - 0.82 to 0.93
     - 6.55
     - 5.86
   * - ff_105C_1v89
     - 404
     - 0.54 to 0.61
     - 7.60
     - 11.31

Clock to output is taken from the clk pin by scripts/output_timing.py. The encoder
supply is the mean from 210.25 to 960.25 ns. The flip-flops' data settle at least 17 ns
before the next rising edge at every corner; their own setup time was not measured. The
TSPC first cut drew 4.55 uA at tt (8.2 uW against 11.7 uW) and its clock to output was
0.51 to 0.56 ns.

The TSPC cut would also have needed more work before it could go on silicon. It was run
alone behind the clock driver, with t15 to t1 stepping 5 ns after each rising edge
through 30 codes and 50 fF on d[3:0]:

- At ss_n40C_1v71 the first cut registered every code, with 0.64 to 0.73 ns clock to
  output.
- At ff_105C_1v89 its codes were right, but when the data fell while ck was high, x rose
  at the falling edge while the evaluation stack was still on. y dipped to 0.93 V, and q,
  which should have stayed low, floated at 0.49 to 0.56 V through the low phase, about
  0.4 V under mid-supply.
  x also drifted up 0.37 V in 6.5 ns while it floated low.
- A second cut with long stage-one PMOS (0.42/0.5 um) and a keeper on q (0.42/0.3 um)
  failed at ss: the keeper held q at 0.44 V against the 0.84 um pull-up, and 13 of 30
  codes were wrong. A third cut with a 1 um keeper was generated but not run.

Not run: the TSPC encoder in the slice at ss and ff, the shared clock pair and the C2MOS
register, any extracted encoder, mismatch samples, and CI's whole-circuit runs.

Drift after a full-scale step
-----------------------------

The input_step bench now prints drift_ua, the largest change of any comparator input from
30 to 300 ns after each full-scale step, for the row input_drift (0.1 uA). On the circuit
of main it reads 0.90, 0.72 and 1.75 uA at tt, ss and ff (scratch runs of the committed
bench, schematic with the array extracted). We took the step apart at tt with scratch
variants of the same deck.

- After the down step the loop has not landed 30 ns later. The master ends at 8 uA, where
  the gate loop is slowest, and comparator 1 was still 0.6 uA short at 630 ns, so most of
  the down-step figure is the loop's own settling rather than drift.
- After the up step x rises 37 mV and the servo brings it back over hundreds of ns. With
  the servo four times slower (XCg1 at 68 pF) the up-step drift at comparator 1 fell from
  0.63 to 0.44 uA and up-step settling from 35.6 to 27.6 ns, but the row's figure stayed
  near 0.8 uA and settling at 31.1 ns because of the down step.
- The comparator inputs move far in reset. In the variant with I_B = 16 uA and the slow
  servo (table below), with the column at 32 uA, in1 fell from 1.00 V
  to 0.57 V and in15 from 1.30 to 0.90 V, and with the column at 0 uA, in8 sat at 1.22 V
  and in15 at 1.30 V, at the clamp levels. At 0.57 V the copy's cascode has no VDS left,
  so the copy's current follows in1 while the clamp lines recover, and the charge of the
  array's wiring at in[k] flows at every swing. The slowest up-step input was comparator
  15, whose input went from 1.30 to 0.90 V after the gate line had landed.
- A 1 nF capacitor on every bias and clamp line (vcn, vcp, their quiet copies, vcl, vch,
  vbl and iref), as a diagnosis, left the figure at 0.98 uA on the circuit of main and at
  0.36 uA on the variant below, so the shared lines are not the main cause.

Attempts, none built (input_step at tt unless named):

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - Variant
     - Settling (ns)
     - Drift (uA)
     - Spread (ns)
     - Power (mW)
   * - circuit of main
     - 35.6
     - 0.90
     - 3.87
     - 2.25
   * - servo at 0.15 MHz (tail 4 uA, inputs 1/4)
     - 31.1
     - 0.82
     - 3.85
     - 2.21
   * - servo at 0.42 MHz (inputs 2/4), tt / ss / ff
     - 31.1 / 30.6 / 36.1
     - 0.87 / 0.70 / 1.71
     - 3.88 / 4.09 / 3.79
     -
   * - servo at 0.15 MHz and I_B = 16 uA, tt / ss / ff
     - 26.1 / 24.6 / 31.6
     - 0.39 / 0.31 / 1.09
     - 2.07
     - 2.46
   * - servo four times slower and the OTA's tail doubled
     - 31.1
     -
     - 3.61
     -

- The servo at 0.15 MHz missed input_startup at ss (6 levels off: x had not returned when
  iref came 2 us late), and at 0.28 MHz one level was still off. At 0.42 MHz every level
  was in place at tt and ss.
- With I_B = 16 uA and the slow servo the pseudo-random run at tt gave 3 code errors
  (5 with the slow servo alone, 5 on main), and the ramp at ss gave 0 errors and a DNL of
  0.10 LSB. The power bench read 2.46 mW at tt, over the 2.3 mW budget and near the
  specification's 2.5 mW, so it was not built.
- What is left is the gate loop at the lowest master current, for the down step, and the
  comparator's input swing in reset, for the up step. The second needs the lower clamp
  above the copy stack's compliance (about 0.85 V, design review K4), which the clamp
  leak at the reset level has so far prevented (signoff/pending, comparator_memory).

- A slower servo with its capacitor to ground was carried further (scratch runs, same
  view). With the capacitor to vdda, g1 followed the supply to about 1.3 V at power-up and
  the slow servo could not bring it back within the startup bench's window, and the vbp
  line, one 2 uA diode against about 13 pF of gates, came up 2.5 us after the supplies.
  A 17 pF MIM capacitor to ground and a vbp diode of four units (8 uA) fixed both: 0 levels
  off at tt, ss and ff. input_step then gave 31.1, 29.6 and 36.1 ns at tt, ss and ff and
  44.6 ns at ss, 105 C (109.1 ns before), rgc_loop 91.3 to 92.5 degrees and gate_loop
  unchanged, and the power bench 2.26 mW. The pseudo-random run gave 5 errors at tt and 9
  at ss, 105 C (5 and 10 before), and the design review of the change (R2 to R4) expects
  the sources' conductance at x to leave a longer error, so it was not built.
