Input path: delay against column current
========================================

The input_step bench steps the column by 1 uA at five levels and takes the delay from col
to the comparator inputs, and it steps the column over full scale up and down and takes
the time to settle within 0.25 LSB at every comparator input. Figures are from the CI run
of commit 542b6cd (extracted array, other blocks schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - 2 uA
     - 8 uA
     - 16 uA
     - 24 uA
     - 30 uA
     - Spread
     - Settling up
     - Settling down
   * - tt_025C_1v80
     - 10.42 ns
     - 8.75 ns
     - 7.65 ns
     - 7.02 ns
     - 6.71 ns
     - 3.71 ns
     - 31.6 ns
     - 31.1 ns
   * - ss_n40C_1v71
     - 9.91 ns
     - 8.35 ns
     - 8.27 ns
     - 6.69 ns
     - 6.32 ns
     - 3.59 ns
     - 32.1 ns
     - 28.6 ns
   * - ff_105C_1v89
     - 11.60 ns
     - 9.76 ns
     - 8.59 ns
     - 7.95 ns
     - 7.65 ns
     - 3.95 ns
     - 27.1 ns
     - 36.1 ns

The budgets are 0.8 ns of spread and 20 ns of settling, so neither is met. The delay falls
with the master's current because the gate loop's crossover follows the master's gm, and
at 2 uA it reaches the top of the sine's 0 to 10 ns aperture range. The design review
(I7) gives the loop's time constant and a proposal.
