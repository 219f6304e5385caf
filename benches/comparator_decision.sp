rhiqcol comparator decision: comparator 8 alone, rising clock edge to t at 50%, 1 uA overdrive, both signs
* Bias, clock, leg and copy as in the trip bench. The column current alternates between
* 14 and 16 uA at half the clock rate, switching at the falling clock edges, so t toggles
* at every decision. The clock's rising edge n crosses mid-swing at 10.25 ns + n x 25 ns;
* the second rise and second fall of t are timed.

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
Icopy c 0 PULSE(22u 24u 122.25n 1n 1n 24n 50n)
Cc c 0 100f
Cwin in 0 52f
Xcmp vdda vddd 0 in phi phib phid phidb t vcl vch vbl comparator
Ct t 0 20f

.control
set num_threads=1
save clk vddd t
tran 0.05n 360n 0 0.25n
let half = mean(v(vddd)) / 2
meas tran trise when v(t)=$&half rise=2
meas tran tfall when v(t)=$&half fall=2
let drise = (trise - (floor((trise - 10.25e-9) / 25e-9) * 25e-9 + 10.25e-9)) * 1e9
let dfall = (tfall - (floor((tfall - 10.25e-9) / 25e-9) * 25e-9 + 10.25e-9)) * 1e9
echo "input above its threshold:"
echo "decision_ns = $&drise"
echo "input below its threshold:"
echo "decision_ns = $&dfall"
.endc
.end
