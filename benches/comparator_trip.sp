rhiqcol comparator trip: comparator 8 alone with its bias, clock and cascodes, slow current ramp
* The leg and copy of comparator 8 are the array's own cascodes fed by ideal currents
* (leg 23 uA, copy 8 uA plus the column current), so in sees the top level's drains and
* only the comparator, the bias and the clock carry mismatch. The column current ramps
* from 13.6 to 16.4 uA over 140 conversions (0.02 uA each) after 10 at 13.6 uA. The
* clock's rising edge n crosses mid-swing at 10.25 ns + n x 25 ns.

.include ../spice/rhiqcol.sp

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Iref 0 iref 16u

* BIAS AND CLOCK
Xbias vdda 0 iref vbp vcn vcp xref dref ibm idac vbl vcl vch ref_bias
Vclk clks 0 PULSE(0 {vdd} 10n 0.5n 0.5n 12n 25n)
Rclk clks clk 1k
Xclock vddd 0 clk phi phib ck iref phid phidb clock_driver
Cck ck 0 40f

* LEG AND COPY OF COMPARATOR 8
XMlc in vcp p vdda sky130_fd_pr__pfet_01v8 W=23 L=0.5 ad=6.67 as=6.67 pd=46.58 ps=46.58
Ileg vdda p 23u
Cp p 0 100f
XMcc in vcn c 0 sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Icopy c 0 PWL(0 21.6u 260.25n 21.6u 3760.25n 24.4u)
Cc c 0 100f
Cwin in 0 52f
* the column current in uA, as volts, for the measurement
Vmon mon 0 PWL(0 13.6 260.25n 13.6 3760.25n 16.4)

Xcmp vdda vddd 0 in phi phib phid phidb t vcl vch vbl comparator
Ct t 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk t mon
tran 0.1n 3790n 0 1n
wrdata comparator_trip.txt v(clk) v(t) v(mon)
.endc
.end
