rhiqcol decision: comparators 1, 8 and 15, rising clock edge to t[k] at 50%, 1 uA overdrive, both signs
* For comparator k the column current alternates between T_k - 1 uA and T_k + 1 uA
* (T_k = 2k - 1 uA, ideal) at half the clock rate, switching at the falling clock edges,
* so t[k] toggles at every decision and each decision follows the opposite one. The
* whole circuit runs at trim 16; the clock's rising edge n crosses mid-swing at
* 10.25 ns + n x 25 ns. The second rise and second fall of t[k] are timed.

.include ../spice/rhiqcol.sp

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Iref 0 iref 16u

* COLUMN: the pixels source current into col; altered for each comparator below
Ipix 0 pix PULSE(0 2u 122.25n 1n 1n 24n 50n)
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
Cd2 d2 0 50f
Cd1 d1 0 50f
Cd0 d0 0 50f

.control
set num_threads=1
foreach k 1 8 15
  let kk = $k
  let lo = (2 * kk - 2) * 1e-6
  let hi = (2 * kk) * 1e-6
  alter @ipix[pulse] = [ $&lo $&hi 122.25n 1n 1n 24n 50n ]
  save clk vddd xq.t$k
  tran 0.05n 360n 0 0.25n
  let half = mean(v(vddd)) / 2
  meas tran trise when v(xq.t$k)=$&half rise=2
  meas tran tfall when v(xq.t$k)=$&half fall=2
  let drise = (trise - (floor((trise - 10.25e-9) / 25e-9) * 25e-9 + 10.25e-9)) * 1e9
  let dfall = (tfall - (floor((tfall - 10.25e-9) / 25e-9) * 25e-9 + 10.25e-9)) * 1e9
  echo "comparator $k, input above its threshold:"
  echo "decision_ns = $&drise"
  echo "comparator $k, input below its threshold:"
  echo "decision_ns = $&dfall"
  destroy all
end
.endc
.end
