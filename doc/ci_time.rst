CI time
=======

CI must finish within 120 minutes on a 2-core machine, so the whole run is budgeted at 150
CPU-minutes. Almost all of it is ngspice. The table below is from the CI run named in the
README, with every ngspice call timed by scripts/timing/ngspice (put first on PATH for that
run only) and summed by scripts/cpu_table.py per bench and per run folder (corner, crossing
or mismatch sample). Runs of a planted fault are marked.

.. include:: ci_time_table.rst

The CI run of commit 0914c39 (the table above) took 47 minutes of wall time and 320
CPU-minutes, 313 of them in ngspice, on this session's 8-core machine. Its circuit and
benches are those of the CI runs of e711153 (89 minutes, 603 CPU-minutes, 592 in ngspice)
and bdf5810 (77 minutes, 516 CPU-minutes, 506 in ngspice), and every figure that the README
gives came out the same. Nothing in the project was made shorter: each bench took 0.39 to
0.71 times its CPU time in the run of e711153, 0.53 in all (the tt ramp 10.9 CPU-minutes
against 16.6, the ss ramp 11.6 against 19.3, the test-mode decks 9.8 and 21.4 against 18.1
and 42.3), so the host ran faster. The run met the target of 60 minutes and 350
CPU-minutes on this host; on the host of e711153's run the same work took 603. A
whole-circuit ramp took 9 to 12 CPU-minutes here, against 16 to 21 in e711153's run and 34
to 41 with trtol=1, Sparse and the second circuit's comparator. The test-mode bench's
d_cosim deck is the longest single run (21 CPU-minutes here) and ends the run. The
trim-feed fault runs on the short model_params bench, 3.6 CPU-minutes here, where on the
model bench it would cost about as much as that bench's own 33.7. The goal of 150
CPU-minutes is not met: the eleven ramps alone take 113 CPU-minutes here.

Maximum time step
-----------------

ngspice caps its internal step at TSTEP when tran has no TMAX, so every bench now gives a
TMAX (1 ns on the conversion benches, 0.25 ns on the decision bench, 0.5 ns on the step
bench). On the first circuit this alone took the tt ramp from 11.4 to 4.0 CPU-minutes. It
also changed codes: against the deck as it was, 2 of 170 conversions differed at tt and 21
at ss, with 4 code errors at ss where the old deck had none (first circuit, schematic).
TMAX of 0.5 ns left 1 conversion different at ss, 0.25 ns left 2, all next to a
threshold. The first comparator regenerated at release, so a decision near its trip point
was decided by the step the solver happened to take.

The redesigned comparator resolves its latch within a fraction of a nanosecond after
T_int. With a 1 ns TMAX and the default truncation tolerance it resolved the wrong way, so
every simulation now runs with trtol=1. Ramps of the current circuit (extracted array,
`signoff sim`, tt and ss, one core each) compare as follows.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Settings
     - CPU min, tt
     - CPU min, ss
     - Against the deck as it was
   * - no TMAX, default trtol (the deck as it was)
     - 24.9
     - 25.4
     - 0 errors tt, 9 at ss
   * - TMAX 1 ns, trtol=1 (as committed)
     - 20.7
     - 21.8
     - 6 conversions differ at tt, 1 at ss, each within one ramp step of a threshold; 0
       errors tt, 8 at ss
   * - TMAX 1 ns, default trtol
     - 13.1
     - 14.9
     - 6 differ at tt, 52 at ss (31 code errors there)

So the ramp was not yet the same at every conversion at each corner, and trtol=1 took back
most of what the maximum step saved. The latch itself was the cause (design review, K3):
a decision that depends on the solver's step is a decision with no margin.

Default tolerance and KLU
-------------------------

The comparator with a matched half spreads its latch's regeneration over 1 to 2 ns (design
notes, Comparator with a matched half), and the configuration no longer sets trtol. Its
trip bench (comparator 8 alone, 151 conversions at 0.02 uA steps through the trip point)
was run at the default tolerance, at trtol=1 and at a 20 ps maximum step (copies of the
run.sp that `signoff sim` wrote, schematic, commit of this text):

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - trtol=1 against the default
     - 20 ps step against the default
   * - tt_025C_1v80
     - 1 conversion differs, at 15.00 uA, 0.01 uA from the trip point
     - the same conversion differs
   * - ss_n40C_1v71
     - none differs
     - none differs
   * - ff_105C_1v89
     - 1 conversion differs, at 14.98 uA, 0.01 uA from the trip point
     - the same conversion differs

Every other conversion is decided the same way by all three settings, and the trip point
moves by at most 0.02 uA. The default tolerance is what every bench now runs with.

KLU replaces ngspice's Sparse solver through the configuration's [spice] options. Whole
ramps at tt and ss (`signoff sim`, schematic with the array extracted) gave the same code
at every one of the 170 conversions with KLU as without it:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - Sparse, CPU min
     - KLU, CPU min
     - Conversions that differ
   * - tt_025C_1v80
     - 29.5
     - 14.3
     - 0 of 170
   * - ss_n40C_1v71
     - 25.1
     - 15.8
     - 0 of 170

The tt mismatch samples 2 and 3 also gave the same code at every conversion with both
solvers. In sample 1 one conversion differs: Sparse lost an output bit there and KLU did
not (design notes, Comparator with a matched half). With KLU the nine tt runs of the
mismatch row took 14.0 to 15.3 CPU-minutes each.

All four corner runs ran on a loaded machine (eight to thirteen ngspice runs on eight cores), largely
at the same time, so their CPU times carry some of that load. The time points were the same
within 0.1% (12,336 and 12,324 at tt, 13,170 for both at ss), so KLU saves its time in the
solves, not by taking other steps. On the 12-conversion slice below it had
saved only 6%, with trtol=1 and the old comparator.

Command benches
---------------

- trim runs once at each of the three corners. Each run simulates one untrimmed deck at
  25 C and 1.8 V with windows around T_1 and T_15 (1.5 LSB either side, 31 conversions
  each at 0.1 LSB), which sets the trim code and gives the errors before trim, then three
  trimmed decks at -40, 25 and 105 C at the corner's process and supply with windows
  around T_1 (1.5 LSB either side) and T_15 (1 LSB either side, 21 conversions), run
  --jobs at a time after the untrimmed one. That is 12 decks over the three runs.
  Before, the row ran once per temperature (its own `at`), and from commit e574ea6 the
  three runs of a corner shared the untrimmed deck through a folder beside the run
  folders, under a lock (96.1 CPU-minutes in CI against 129.7 for 18 decks). That sharing is gone, because
  every run must simulate what it reports and no bench may read another run's folder.
  At tt one run took 49.5 CPU-minutes of ngspice and 50 minutes of wall time with
  --jobs 1 (13 minutes for the untrimmed deck, then 13, 10.5 and 10.5 for the trimmed
  decks at -40, 25 and 105 C; `signoff sim` at tt_025C_1v80 with the bench as committed
  with this text, extracted array, trtol=1, 2026-12-26), so the bench's minutes is 120, for
  a host half as fast. With --jobs 3 the trimmed decks would run at once, about 26 minutes
  here by those deck times (not run).
- Until commit ff1ee10 a trim run took up to three decks, with a separate search and an
  untrimmed window at every temperature (26 decks and about 1,500 conversions over the
  nine runs). The errors before trim are reported at the trim conditions only, as the
  production test measures them. The trimmed T_15 window still gives the figure of
  every die that passes the row (0.75 LSB); a die past 1 LSB fails the bench instead of
  printing a figure.
- testmode runs once at tt: the DAC sweep of 81 codes with its three-cycle pipeline, the
  105-bit shift-out that carries the table, 20 conversions after exit, then a whole ramp
  for the thresholds that the table is compared with. Each part feeds a figure.

Where a whole-circuit run spends its time
-----------------------------------------

We profiled a 12-conversion slice of the ramp deck at tt (ngspice's `rusage all`, the
extracted array, one core, 2026-12-25). The whole circuit holds 1,766 kit devices: 723 in
the extracted array (234 of them dummies with every terminal on a rail), 600 in the fifteen
comparators, 298 in the encoder and 145 in the rest.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Part of the run
     - Seconds
     - Note
   * - subcircuit and parameter expansion
     - 40 to 60
     - every kit device is a subcircuit that brings its own copy of the model bins
   * - netlist parsing
     - 8 to 12
     -
   * - operating point
     - about 19
     - dynamic gmin stepping fails, true gmin stepping converges
   * - transient, per conversion
     - about 6
     - 333 time points a conversion, 24% of them rejected, 3.7 iterations each

So each whole-circuit run costs about 1.5 CPU-minutes before its first conversion, and
the 55 or so whole-circuit runs of CI spend over 70 CPU-minutes there. The expansion
grows faster than the device count: without the 234 dummies it took 34 s instead of 50 s,
without the array's 1,219 extracted capacitors 41 s instead of 59 s, and with the
schematic array (93 devices written with m) 10 s. The time points crowd at the clock's
edges and at the latches' firing: a conversion has about 17 points in its quiet parts,
where the 1 ns maximum step sets them, and over 100 within 2 ns of each edge.

The same slice without the encoder (its outputs tied off) took 26 s of transient against
44 s, with 19% fewer time points: its four flip-flops and their clock inverters switch at
every edge. The schematic array in place of the extracted one took 30 s.

Solver options tried
~~~~~~~~~~~~~~~~~~~~

- KLU in place of ngspice's default Sparse solver: the operating point in 9 s instead of
  19 s and the transient about 6% faster, with the same path through gmin stepping in
  three runs. Not adopted, since no whole-circuit ramp was run with it.
- Device bypass (`bypass=1`) with KLU: the transient 1.6 times faster on the slice, but the
  operating point of the whole ramp deck came out differently from run to run of the same
  deck. In two signoff runs (tt and ss) it settled with the bias lines far off (vbp at
  0.21 V, 0.23 A from vddd) and every code wrong, while the same deck run by hand found the
  right point. Rejected: a bench must give the same figure every time.
- trtol=3 with KLU and bypass: 31% fewer time points, 9% fewer iterations. trtol=7 with
  them changed two of the slice's twelve codes next to threshold 1 (design review K3).
- Gear integration: 45% more time points. Rejected.

Wall time
---------

signoff runs the rows in the order of the locked limits, eight jobs at a time, and the
planted faults after every row. In the CI run of commit c39e2bd the test-mode bench, whose
two decks ran one after the other for about 45 minutes, started late and was still running
85 minutes in, with the trim-feed fault's three model runs of about 18 minutes each still
to come. The run was stopped there, at 568 CPU-minutes of ngspice, because it would have
ended past CI's 120 minutes. Every row but sequencer_thresholds had its figure by then,
and each equals the figure of the run named in the README. Since commit 71d6d61 the
test-mode bench runs its two decks at once, and the model bench its fifteen windows as
three decks of five at once (11 minutes at tt instead of about 17, with the same figure).
Both hold more than the one core that signoff plans for a command bench while they run.

The CI run of commit 322af02 took 110 minutes of wall time and 695 CPU-minutes. The trim
bench, then sharing its untrimmed deck between runs (since removed, see Command benches),
took 96 CPU-minutes instead of 130, but the
trim-feed fault's three model runs took 69 instead of 53, because with the shielded array
they now go through all their windows before they fail. The planted faults run after every
row, and the model fault's three runs of about 20 minutes each set the end of the run.

Memory
------

A whole-circuit deck holds about 1.9 GB in ngspice (the same with KLU and Sparse, ramp
deck at tt after its operating point), mostly the expanded kit devices. The first CI run
of the matched-half comparator (commit 9f80486) ran its command benches' own decks in
parallel on top of signoff's eight jobs: the trim bench three trimmed decks at once at each
corner, the model bench three window decks at once, the test-mode bench two decks. Up to
twenty ngspice runs were alive together, the machine's 24 GB ran out, and the kernel
killed four of them, so trim at ss, the test-mode bench and the model bench at ss gave no
figure. The trim bench now runs its decks one after the other, the model bench its block
runs two at a time and its window decks one at a time, and only the test-mode bench, the
longest of CI, keeps its two decks at once, so at most nine whole-circuit runs are alive.

Stopped run of 4317a67
----------------------

The CI run of commit 4317a67 on this session's machine was stopped after 71 minutes, once it
was clear that it would end past CI's 120 minutes. The table below holds only the ngspice
runs that had finished by then (374 CPU-minutes); the runs still going held 177 more. Every
bench took 1.6 to 1.9 times the CPU time it took in the run of 322af02 on the earlier
session's machine: a ramp took 34 to 41 CPU-minutes instead of 19 to 22, a sine 25 to 31
instead of 15 to 18, and colswing 5.7 to 6.7 instead of 3.1 to 3.6. The circuit, the
corners and the counts were those of 322af02 (with trtol=1), so the difference is the
machine's. The decision bench now simulates 160 ns per comparator and took about the same
CPU time as the old 360 ns bench did on the faster machine. At that rate the benches that had
not started (random, sine60, trim, testmode, model, input_step, headroom, the logic flow and
the faults) needed about 690 CPU-minutes more, for about 160 minutes in all.

.. include:: ci_time_stopped_table.rst
