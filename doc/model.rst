Real-number model
=================

model/rhiqcol_model.sv is a real-number SystemVerilog model of the quantizer for the chip's
own simulations. It runs in Icarus (``-g2012``) and is not meant for synthesis. The column
current comes in as a real in uA, and the model gives the registered code on d[3:0] with the
circuit's latency.

Equations
---------

Threshold k, for k = 1 to 15 and trim code n, is

    T_k = offset + (2k - 1) x 1 uA x gain(n) + e_k

    gain(n) = 1 + s x (n - 16)

where s is the trim step as a fraction of full scale. The array's trim feed gives
s = 1/116, so gain(n) = (100 + n)/116 and threshold k sits at (k - 0.5) LSB when the
offset and every e_k are zero (LSB = 2 uA).

In test mode (test high) the column is replaced by the test DAC, whose current is

    I = dac x step x (1 + gain error) + DAC offset

The selected current reaches the comparators through the input path, which is modelled as a
transport delay. The delay is a table against current, interpolated linearly and held flat
past its ends, so a single point gives a constant delay.

At each rising edge of clk the delayed current is compared with the fifteen thresholds
(comparator k trips when the current exceeds T_k). The encoder's bubble correction is kept
as in the circuit: code k is set when t[k-1] and t[k] are set and t[k+1] is clear, and the
codes so found are ORed. The code sampled at rising edge n appears on d after rising edge
n + LATENCY. The circuit's latency is one edge, because the latches decide on the sampling
edge and the encoder's flip-flops register on the next one, so LATENCY defaults to 1.

d is unknown until the first conversion reaches it, because the encoder's flip-flops have no
reset. An unknown test or trim bit, or an unknown dac bit in test mode, makes the code
unknown.

Parameter file
--------------

The parameters come in a plain-text file that the model reads at time zero. Its name is
given on the simulator's command line as ``+rhiqcol_model=FILE`` (the module parameter
PLUSARG changes the name for a second instance). Each line holds a key and its values
separated by spaces. Lines starting with ``#`` and blank lines are skipped. Every key is
required, and an unknown key, a missing or extra value or a repeated key stops the
simulation with an error.

==============  ======================  ======  ==========================================
Key             Values                  Unit    Ideal
==============  ======================  ======  ==========================================
offset_ua       offset                  uA      0
error_ua        e_1 to e_15             uA      fifteen zeros
trim_step       s                       1       0.0086206897 (1/116)
delay_ns        current, delay          uA, ns  one line or up to 16, currents rising
dac_step_ua     DAC step                uA      0.5
dac_gain_error  DAC gain error          1       0
dac_offset_ua   DAC offset              uA      0
==============  ======================  ======  ==========================================

An example, the ideal quantizer with an 8 ns input path::

    offset_ua 0
    error_ua 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
    trim_step 0.0086206897
    delay_ns 0 8
    dac_step_ua 0.5
    dac_gain_error 0
    dac_offset_ua 0

Running the model
-----------------

scripts/model_sim.py writes a stimulus, runs the model in Icarus through the harness
model/rhiqcol_model_run.sv and reads back one code per conversion. The clock runs at
40 MHz with its first rising edge at 10 ns. Its functions are listed in its docstring. For
test mode the runner holds test high and takes one DAC code for each conversion, which is
set 0.35 ns after the edge before that conversion's own, as the sequencer sets it.

- Thresholds come from a ramp of 0.1 LSB per conversion from -2.9 to 40.1 uA, each taken as
  the midpoint of the ramp's code transition, as the transistor ramp's are. The ramp's
  resolution is 0.05 LSB. The input path lags the ramp by its delay, which moves the
  thresholds up by 0.004 LSB per ns of delay, as it does in the circuit.
- ENOB comes from a coherent sine of 1024 conversions and 511 cycles (19.96 MHz) from 0 to
  32 uA. A three-parameter sine fit at the known frequency gives SINAD, and
  ENOB = (SINAD - 1.76)/6.02.

We note that a 0 to 32 uA sine overdrives the top code. Code 15 stands for 30 uA, so the
quantizer's own full scale is -1 to 31 uA, and the top 1 uA of the sine is clipped. The
model with every error zero (tests/cases/model/ideal.params) gives 3.69 bits on the 0 to
32 uA sine and 3.96 bits on a -1 to 31 uA sine (model_enob, run in Icarus). A model
with ideal thresholds at trim 16 therefore misses the specification's stretch bar of 3.8 bits
on the 0 to 32 uA sine. model_enob takes the sine's span as arguments.

Parameters from the block runs
------------------------------

benches/model.py (the bench `model`) sets the parameters at the corner signoff gives it,
with the mirror array extracted and the other blocks as schematics. The block runs are
decks of the project's own benches, run two at a time:

- the array's DC sweep (benches/array.sp) at trim 16 and trim 31. The fifteen thresholds at
  trim 16, less (2k - 1) uA, give the offset (their mean) and e_k (the rest). The trim step s
  is the least-squares fit of T_k(31) - T_k(16) = (2k - 1) uA x 15s.
- one comparator's trip point (benches/comparator_trip.sp). Its distance from the ideal
  15 uA is added to the offset, since the array sweep holds the comparator inputs at their
  reset level and sees no comparator.
- the input path's small-step delay at 2, 8, 16, 24 and 30 uA (benches/input_step.sp), as
  the delay table.
- the same array deck in test mode at DAC codes 0 and 64, each turned into the column
  current that gives the same difference current at comparator 8. The difference gives the
  step, and code 0 the DAC offset.

The bench then finds the model's thresholds at trim 8 from a ramp of 0.01 uA a conversion,
and runs the whole circuit at trim 8 on one window around each of them: 0.3 LSB either
side at 0.1 LSB a conversion, two conversions between windows that are not read, six of
warm-up (139 conversions). Each transistor threshold is the midpoint of its window's code
transition, so it is known to 0.05 LSB. threshold_error_lsb is the largest gap. A
transistor threshold outside its window fails the bench, since the gap is then over
0.3 LSB. enob_bits is the model's ENOB on a near-Nyquist sine from 0 to 31 uA, which
reaches the top of code 15 but does not clip. The parameter file and a table of the
fifteen gaps are left in the run folder (rhiqcol_model.params, model_summary.txt).

The trim law is taken at 16 and 31 and checked at 8, so a trim bit whose feed is not twice
the one below it shows up as a gap. The planted fault tests/faults/trim_bit4_feed_half.patch
draws bit 4's feed with 8 units in both the schematic and the layout, which LVS cannot see.

The block runs alone
--------------------

`model.py params` (the bench `model_params`) runs the same block runs without the input
step, the model and the whole circuit, plus the array at trim 15, and prints the figures
that are rows of the project's own:

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Row
     - Figure
     - Limit
   * - trim_step
     - s from trim 16 and 31
     - 0.0078 to 0.0095, the trim law's 1/116 within 10%
   * - trim_carry
     - the step from trim 15 to 16 in units of s
     - 0.5 to 1.5 steps
   * - (no row)
     - dac_gain_error, comparator_offset_ua, offset_ua
     -

It took 8.3 CPU-minutes over the three corners in the CI run of bdf5810, against 50 for
the model bench. The trim-feed fault is aimed at trim_carry: on a patched copy the carry
reads -7.0 steps at tt (0.985 unpatched; `signoff sim` of model_params, schematic with the
array extracted), since code 16 then carries 8 units fewer than code 15. In the CI run of
bdf5810 signoff ran the fault's model_params bench at the three corners and counted it
caught. The model bench still sees the fault as a gap at trim 8 (0.35 LSB with thresholds
outside their windows, an earlier session's `signoff sim`), but CI no longer reruns it at
every corner for the fault.
