CI time
=======

CI must finish within 120 minutes on a 2-core machine, so the whole run is budgeted at 150
CPU-minutes. Almost all of it is ngspice. The table below is from the CI run named in the
README, with every ngspice call timed by scripts/timing/ngspice (put first on PATH for that
run only) and summed by scripts/cpu_table.py per bench and per run folder (corner, crossing
or mismatch sample). Runs of a planted fault are marked.

.. include:: ci_time_table.rst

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

So the ramp is not yet the same at every conversion at each corner, which the change was
meant to show, and trtol=1 takes back most of what the maximum step saved. The latch
itself is the cause (design review, K3): a decision that depends on the solver's step is
a decision with no margin, and the fix belongs in the comparator, not in the simulator's
settings. The decision bench's figures with the new TMAX were not compared with the old
deck on the current circuit; on the first circuit comparator 1 at tt did not toggle with
0.25 ns where the old deck gave 3.29 ns.

Command benches
---------------

- trim runs at three corners, each at -40, 25 and 105 C (the row's own `at`). Each run
  takes a search window around T_15 at 25 C and 1.8 V, then windows around T_1 and T_15
  after and before trim, 34 conversions each at 0.1 LSB plus 6 of warm-up. The
  specification reports full-scale and zero-scale errors before and after trim, so each
  window is used. The search window of +-1.5 LSB is narrower than the trim range of
  +-2 LSB, so a die whose untrimmed error lies between 1.5 and 2 LSB is not found; that is
  a gap in the bench, not in the trim.
- testmode runs once at tt: the DAC sweep of 81 codes with its three-cycle pipeline, the
  105-bit shift-out that carries the table, 20 conversions after exit, then a whole ramp
  for the thresholds that the table is compared with. Each part feeds a figure.
