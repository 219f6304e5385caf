rhiqcol colswing: column node at zero and at full-scale input, whole circuit clocked at 40 MS/s
* Each level is col averaged over one clock period after 14 conversions at a constant
* column current; the swing is the difference between 0 and 32 uA.

.include ../spice/rhiqcol.sp

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Iref 0 iref 16u

* COLUMN: the pixels source current into col
Ipix 0 pix DC 0
Cpix pix 0 2p
Rcol pix col 250

* CLOCK: 0.5 ns edges through a 1 kohm source
Vclk clks 0 PULSE(0 {vdd} 10n 0.5n 0.5n 12n 25n)
Rclk clks clk 1k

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

Xq vdda vddd 0 col iref clk trim4 trim3 trim2 trim1 trim0 test dac6 dac5 dac4 dac3 dac2 dac1 dac0 d3 d2 d1 d0 rhiqcol

* OUTPUT LOADS, the next stage's input and wire
Cd3 d3 0 50f

.control
set num_threads=1
save col
alter @ipix[dc] = 0
tran 0.1n 360.25n 0 1n
meas tran col_zero avg v(col) from=335.25n to=360.25n
* kept as a variable: the next run starts a new plot
set zero_v = "$&col_zero"
alter @ipix[dc] = 32e-6
tran 0.1n 360.25n 0 1n
meas tran col_full avg v(col) from=335.25n to=360.25n
let swing = abs(col_full - $zero_v) * 1000
echo "col_zero_v = $zero_v"
echo "col_full_v = $&col_full"
echo "swing_mv = $&swing"
.endc
.end
