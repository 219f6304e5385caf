Headroom
========

Operating points of the whole quantizer, read in a transient at the end of a
reset phase (0.2 ns before the sixth rising clock edge), with 0 and 32 uA on the column.
They come from benches/headroom.sp, run by ``make headroom`` with
``signoff sim ... headroom --samples 0`` at the three corners and at two crossings (ss
process at 105 C and 1.71 V, ff process at -40 C and 1.71 V). The tables were typed out
by scripts/headroom_table.py from those runs' logs. The first three tables are from runs
of 2026-12-25 with every block schematic. The last one is from a run of 2026-12-27 with
the mirror array extracted from its layout.

First cut, before any tuning of the input path
-----------------------------------------------

=============  ==========  ============  ===========  =========  =====  ================  =================  =================  ==================  =======
Condition      I_col (uA)  VDD - x (mV)  M1 gate (V)  x - d (V)  d (V)  in[k] lowest (V)  in[k] highest (V)  DAC units VSD (V)  DAC master VSD (V)  col (V)
=============  ==========  ============  ===========  =========  =====  ================  =================  =================  ==================  =======
tt_25C_1.80V   0           359           0.459        0.460      0.981  0.749             0.989              0.359              0.341               1.441
               32          388           0.328        0.428      0.984  0.595             0.729              0.388              0.390               1.420
ss_-40C_1.71V  0           294           0.294        0.398      1.019  0.698             1.040              0.294              0.290               1.417
               32          318           0.185        0.371      1.021  0.426             0.586              0.318              0.324               1.403
ff_105C_1.89V  0           419           0.660        0.529      0.941  0.844             0.965              0.419              0.422               1.471
               32          453           0.506        0.494      0.942  0.737             0.832              0.453              0.446               1.443
ss_105C_1.71V  0           469           0.394        0.199      1.042  0.766             1.085              0.469              0.501               1.241
               32          508           0.228        0.158      1.044  0.587             0.732              0.508              0.508               1.215
ff_-40C_1.71V  0           280           0.338        0.499      0.931  0.673             0.954              0.280              0.301               1.430
               32          303           0.233        0.474      0.933  0.459             0.617              0.303              0.316               1.415
=============  ==========  ============  ===========  =========  =====  ================  =================  =================  ==================  =======

After the input-path changes
----------------------------

Taken again after M1 was given 16 uA of extra current, the auxiliary amplifier was slowed
and the test DAC master was rebuilt (design notes: Auxiliary amplifier, Test DAC master).

=============  ==========  ============  ===========  =========  =====  ================  =================  =================  ==================  =======
Condition      I_col (uA)  VDD - x (mV)  M1 gate (V)  x - d (V)  d (V)  in[k] lowest (V)  in[k] highest (V)  DAC units VSD (V)  DAC master VSD (V)  col (V)
=============  ==========  ============  ===========  =========  =====  ================  =================  =================  ==================  =======
tt_25C_1.80V   0           373           0.380        0.446      0.981  0.754             0.995              0.373              0.368               1.426
               32          382           0.307        0.434      0.984  0.596             0.729              0.382              0.387               1.426
ss_-40C_1.71V  0           302           0.231        0.389      1.019  0.727             1.045              0.302              0.301               1.407
               32          311           0.168        0.378      1.022  0.427             0.592              0.311              0.316               1.410
ff_105C_1.89V  0           440           0.562        0.509      0.941  0.845             0.967              0.440              0.427               1.450
               32          449           0.480        0.499      0.942  0.737             0.831              0.449              0.452               1.448
ss_105C_1.71V  0           493           0.289        0.176      1.041  0.770             1.089              0.493              0.477               1.216
               32          499           0.203        0.167      1.044  0.587             0.732              0.499              0.502               1.224
ff_-40C_1.71V  0           288           0.278        0.491      0.931  0.684             0.959              0.288              0.288               1.422
               32          297           0.216        0.480      0.933  0.460             0.620              0.297              0.301               1.421
=============  ==========  ============  ===========  =========  =====  ================  =================  =================  ==================  =======

With d terminated by a diode
----------------------------

Taken again after the active diode became a folded cascode with d terminated by a diode
of dref's own units, and after the input path got its own filtered cascode gates (design
notes: Active diode). Three columns were added: the master's drain current, the master's
current less the bias master's (I_B) and the column current, and M1's VSD less its
saturation voltage, all read at the same instant as the levels.

=============  ==========  ============  ===========  =========  =====  ================  =================  =================  ==================  =======  ===========  =========================  ==================
Condition      I_col (uA)  VDD - x (mV)  M1 gate (V)  x - d (V)  d (V)  in[k] lowest (V)  in[k] highest (V)  DAC units VSD (V)  DAC master VSD (V)  col (V)  master (uA)  master - I_B - I_col (uA)  M1 VSD - VDSAT (V)
=============  ==========  ============  ===========  =========  =====  ================  =================  =================  ==================  =======  ===========  =========================  ==================
tt_25C_1.80V   0           378           0.413        0.442      0.980  0.752             0.991              0.378              0.377               1.422    8.111        -0.073                     0.358
               32          383           0.370        0.435      0.982  0.595             0.728              0.383              0.386               1.425    39.819       -0.151                     0.331
ss_-40C_1.71V  0           307           0.258        0.392      1.011  0.713             1.040              0.307              0.311               1.403    7.978        -0.187                     0.319
               32          312           0.221        0.385      1.013  0.427             0.585              0.312              0.315               1.408    39.577       -0.249                     0.294
ff_105C_1.89V  0           444           0.603        0.505      0.941  0.845             0.967              0.444              0.438               1.446    8.279        0.027                      0.408
               32          449           0.553        0.499      0.942  0.737             0.832              0.449              0.451               1.448    40.137       0.047                      0.381
ss_105C_1.71V  0           497           0.330        0.153      1.060  0.769             1.086              0.497              0.486               1.213    7.963        -0.114                     0.053
               32          503           0.278        0.146      1.061  0.590             0.734              0.503              0.502               1.220    39.801       -0.193                     0.024
ff_-40C_1.71V  0           292           0.304        0.496      0.921  0.676             0.953              0.292              0.298               1.418    8.192        -0.066                     0.425
               32          297           0.268        0.490      0.922  0.457             0.610              0.297              0.300               1.420    39.906       0.062                      0.402
=============  ==========  ============  ===========  =========  =====  ================  =================  =================  ==================  =======  ===========  =========================  ==================

Columns: VDD - x is the regulated column-side node's distance from the supply (the test DAC
units' VSD is the same figure); M1 gate is the common-gate device's gate; x - d is M1's
VSD; in[k] lowest and highest span the fifteen comparator inputs at the end of reset; the
DAC master's VSD is held by its OTA at xref and should match the units'.

Reading
-------

In the third table the master less I_B and the column current reads -0.187 to +0.027 uA at
zero input over the corners and crossings, so the offset common to all fifteen
thresholds moves by 0.21 uA (0.107 LSB) against a budget of 0.1 LSB. The bias master's
own current, read at the same instant, differs by 0.21 uA between 0 and 32 uA on the
column at tt, although it is a diode fed from iref units, so these readings probably
still carry part of the clock's kicks. The same quantity from a DC operating point with the latches held in reset
moves by 0.11 uA (0.158, 0.116 and 0.225 uA at tt, ss and ff, gate_loop deck,
scratch run). M1 is still saturated at the ss, 105 C, 1.71 V crossing with 32 uA, but by
24 mV only: d sits at 1.061 V there, 17 mV higher than with the old dref diode. M1's gate
stays at 0.221 V or more at ss, -40 C, 1.71 V.

The figures below are from the first table; the second differs as follows. x now moves by
at most 9 mV between 0 and 32 uA, since the slow loop still holds it at DC. M1's gate
comes down to 0.168 V at ss, -40 C, 1.71 V and 32 uA, with 16 uA more in M1. M1's VSD at
the ss, 105 C crossing is 0.167 V. The DAC master is within 16 mV of its units everywhere.

- M1's gate comes closest to ground at ss, -40 C, 1.71 V and 32 uA: 0.185 V. The
  auxiliary amplifier's sink (W/L = 2/2) still has that much room.
- M1's VSD is smallest at the ss, 105 C, 1.71 V crossing: 0.16 V at 32 uA, because xref
  sits 0.47 to 0.51 V under the supply there and d rises to 1.04 V. M1 is near the edge
  of saturation at that crossing; the corners themselves keep 0.37 V or more.
- The DAC master's VSD is within 32 mV of its units' everywhere (largest at the ss,
  105 C crossing with 0 uA) and within 13 mV with 32 uA on the column.
- The comparator inputs at the end of reset stay within 0.43 to 1.09 V. Where the input
  clamps start to conduct was not measured in these runs.
- col moves by 14 to 28 mV between 0 and 32 uA (8 mV of that is the 250 ohm column
  resistance).

With the mirror array extracted
-------------------------------

Taken again on 2026-12-27 with the circuit of the matched-half comparator and KLU, by
``make headroom``, with the mirror array extracted from its layout (C only) and the other
blocks schematic. The bench now wires the leaves itself and reads the master's and the
bias master's currents through 0 V sources at the array's d and ibm, because the
extracted array renumbers its devices and the old device probes found nothing there.

=============  ==========  ============  ===========  =========  =====  ================  =================  =================  ==================  =======  ===========  =========================  ==================
Condition      I_col (uA)  VDD - x (mV)  M1 gate (V)  x - d (V)  d (V)  in[k] lowest (V)  in[k] highest (V)  DAC units VSD (V)  DAC master VSD (V)  col (V)  master (uA)  master - I_B - I_col (uA)  M1 VSD - VDSAT (V)
=============  ==========  ============  ===========  =========  =====  ================  =================  =================  ==================  =======  ===========  =========================  ==================
tt_25C_1.80V   0           382           0.409        0.437      0.981  1.007             1.299              0.382              0.383               1.418    8.141        0.160                      0.352
               32          382           0.371        0.435      0.983  0.592             0.904              0.382              0.383               1.426    39.804       -0.179                     0.332
ss_-40C_1.71V  0           312           0.254        0.386      1.012  1.031             1.317              0.312              0.314               1.398    7.952        0.118                      0.314
               32          311           0.222        0.385      1.014  0.659             0.919              0.311              0.314               1.409    39.611       -0.227                     0.295
ff_105C_1.89V  0           448           0.599        0.500      0.942  0.975             1.297              0.448              0.447               1.442    8.327        0.214                      0.403
               32          448           0.555        0.498      0.944  0.516             0.877              0.448              0.448               1.449    39.937       -0.180                     0.381
ss_105C_1.71V  0           502           0.326        0.148      1.061  1.070             1.413              0.502              0.497               1.208    7.998        0.004                      0.048
               32          502           0.279        0.146      1.063  0.569             0.939              0.502              0.500               1.221    39.762       -0.233                     0.023
ff_-40C_1.71V  0           297           0.301        0.491      0.922  0.956             1.261              0.297              0.299               1.413    8.099        0.238                      0.420
               32          296           0.270        0.490      0.924  0.608             0.861              0.296              0.299               1.421    39.669       -0.194                     0.401
=============  ==========  ============  ===========  =========  =====  ================  =================  =================  ==================  =======  ===========  =========================  ==================

At tt with every block schematic, the old probes and the new sources gave the same levels
within 0.01 mV and the same master current within 0.003 uA. The master less I_B and the
column current moved from 0.162 to 0.170 uA at 0 uA and from -0.170 to -0.165 uA at
32 uA. The bias master's drain current itself reads 7.986 uA in both, but the source at
ibm reads 7.979 uA, and we take the rest for current into the gates on ibm, which still
moves at the read instant (the junction currents there are under 2 pA).

- The master less I_B at zero column current runs from 0.004 uA (ss, 105 C) to
  0.238 uA (ff, -40 C), so the common offset moves by 0.234 uA (0.117 LSB) over the
  corners and crossings. With 32 uA it reads -0.179 to -0.233 uA.
- M1 is still saturated at the ss, 105 C, 1.71 V crossing with 32 uA, by 23 mV. Its gate
  comes closest to ground at ss, -40 C, 1.71 V and 32 uA, at 0.222 V.
- The DAC master's VSD is within 5 mV of its units' everywhere.
- The comparator inputs at the end of reset span 0.52 to 1.41 V with the matched-half
  comparator, against 0.43 to 1.09 V in the earlier tables.
