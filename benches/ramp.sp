rhiqcol ramp: 170 conversions from -0.45 LSB to 16.5 LSB at 40 MS/s, trim 16
* The pixel current enters col through the column's 2 pF and 250 ohm. Eight warm-up
* conversions come before the window that is written out; the ramp holds at -0.9 uA
* until the first written sampling edge (210.25 ns) and reaches 33 uA at the 170th
* (4435.25 ns). The clock's rising edge n crosses mid-swing at 10.25 ns + n x 25 ns.

.include ../spice/rhiqcol.sp

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Iref 0 iref 16u

* COLUMN: the pixels source current into col
Ipix 0 pix PWL(0 -0.9u 210.25n -0.9u 4435.25n 33u)
Cpix pix 0 2p
Rcol pix col 250
* the same current in uA, as volts, for the measurement
Vmon mon 0 PWL(0 -0.9 210.25n -0.9 4435.25n 33)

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
Cd2 d2 0 50f
Cd1 d1 0 50f
Cd0 d0 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk d3 d2 d1 d0 mon
tran 0.1n 4475.25n 205n 1n
wrdata ramp.txt v(clk) v(d3) v(d2) v(d1) v(d0) v(mon)
.endc
.end
