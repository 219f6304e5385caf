rhiqcol array: the fifteen thresholds that the mirror array alone sets, DC sweep of the column
* Each comparator input in[k] is held at 0.9 V, the comparators' reset level, so the current
* in its source is leg k's current less copy k's. Threshold k is the column current where
* that current changes sign. The bias lines, gn, d and x come from the real input path,
* reference and test DAC (DAC off, trim 16), each fed as at the top level.

.include ../spice/ref_bias.sp
.include ../spice/rgc_input.sp
.include ../spice/test_dac.sp
.include ../spice/mirror_array.sp

.param vin = 0.9

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Iref 0 iref 16u

* COLUMN: the pixels source current into col
Ipix 0 pix DC 0
Rcol pix col 250

* STATIC PINS through 1 kohm: trim 16, test off, DAC 0
Vhi hi 0 {vdd}
Rt4 hi trim4 1k
Rt3 trim3 0 1k
Rt2 trim2 0 1k
Rt1 trim1 0 1k
Rt0 trim0 0 1k
Rte test 0 1k
Rd6 dac6 0 1k
Rd5 dac5 0 1k
Rd4 dac4 0 1k
Rd3 dac3 0 1k
Rd2 dac2 0 1k
Rd1 dac1 0 1k
Rd0 dac0 0 1k

Xbias vdda 0 iref vbp vcn vcp xref dref ibm idac vbl vcl vch ref_bias
Xdac vdda vddd 0 col x test dac6 dac5 dac4 dac3 dac2 dac1 dac0 iref vbp vcp xref idac test_dac
Xinput vdda 0 x x d gn xref dref iref vbp vcp vcn rgc_input
Xarray vdda 0 x d gn vcn vcp iref ibm trim4 trim3 trim2 trim1 trim0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 mirror_array

* COMPARATOR INPUTS at their reset level
Vin1 in1 0 {vin}
Vin2 in2 0 {vin}
Vin3 in3 0 {vin}
Vin4 in4 0 {vin}
Vin5 in5 0 {vin}
Vin6 in6 0 {vin}
Vin7 in7 0 {vin}
Vin8 in8 0 {vin}
Vin9 in9 0 {vin}
Vin10 in10 0 {vin}
Vin11 in11 0 {vin}
Vin12 in12 0 {vin}
Vin13 in13 0 {vin}
Vin14 in14 0 {vin}
Vin15 in15 0 {vin}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Every point costs about 5 s of gmin stepping under signoff's settings, so the sweep takes
* 2 uA steps. The difference currents are straight enough that this gave the thresholds of a
* 0.25 uA sweep within 0.001 uA (extracted, tt, no mismatch). It starts below zero and ends past
* full scale because the offset common to all thresholds moves threshold 1 under 0 uA in some
* mismatch samples (sample 2 at tt).
dc Ipix -6u 38u 2u
wrdata array.txt i(vin1) i(vin2) i(vin3) i(vin4) i(vin5) i(vin6) i(vin7) i(vin8) i(vin9) i(vin10) i(vin11) i(vin12) i(vin13) i(vin14) i(vin15)
.endc
.end
