rhiqcol decision: comparators 1, 8 and 15, rising clock edge to t[k] at 50%, 1 uA overdrive, both signs
* The pixels drive col through 2 pF and 250 ohm, and the clock comes through 1 kohm with 0.5 ns
* edges. Its rising edge n crosses mid-swing at 10.25 ns + n x 25 ns. The column sits at T_k - 1 uA
* (T_k = 2k - 1 uA, ideal) for edges 0 and 1, then moves 1 ns after each edge, to T_k + 1 uA after edge
* 1 and back after edge 2, so edges 4 (above T_k) and 5 (below) are timed after opposite decisions.

.include ../spice/rhiqcol.sp

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Iref 0 iref 16u

* COLUMN: the pixels source current into col; altered for each comparator below
Ipix 0 pix PULSE(0 2u 36.25n 1n 1n 24n 50n)
Cpix pix 0 2p
Rcol pix col 250

* CLOCK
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

* WHOLE CIRCUIT
* Wired as spice/rhiqcol.sp (tests/test_decision_top.py checks it), with a 0 V source between
* in[k] and comparator k for k = 1, 8 and 15. Its current is the leg's less the copy's, so the
* overdrive reads negative above the threshold.
Xbias vdda 0 iref vbp vcn vcp xref dref ibm idac vbl vcl vch ref_bias
Xdac vdda vddd 0 col x test dac6 dac5 dac4 dac3 dac2 dac1 dac0 iref vbp vcp xref idac test_dac
Xinput vdda 0 x x d gn xref dref iref vbp vcp vcn rgc_input
Xarray vdda 0 x d gn vcn vcp iref ibm trim4 trim3 trim2 trim1 trim0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 mirror_array
Xclock vddd 0 clk phi phib ck iref phid phidb clock_driver
Vs1 in1 ci1 DC 0
Xcmp1 vdda vddd 0 ci1 phi phib phid phidb t1 vcl vch vbl comparator
Xcmp2 vdda vddd 0 in2 phi phib phid phidb t2 vcl vch vbl comparator
Xcmp3 vdda vddd 0 in3 phi phib phid phidb t3 vcl vch vbl comparator
Xcmp4 vdda vddd 0 in4 phi phib phid phidb t4 vcl vch vbl comparator
Xcmp5 vdda vddd 0 in5 phi phib phid phidb t5 vcl vch vbl comparator
Xcmp6 vdda vddd 0 in6 phi phib phid phidb t6 vcl vch vbl comparator
Xcmp7 vdda vddd 0 in7 phi phib phid phidb t7 vcl vch vbl comparator
Vs8 in8 ci8 DC 0
Xcmp8 vdda vddd 0 ci8 phi phib phid phidb t8 vcl vch vbl comparator
Xcmp9 vdda vddd 0 in9 phi phib phid phidb t9 vcl vch vbl comparator
Xcmp10 vdda vddd 0 in10 phi phib phid phidb t10 vcl vch vbl comparator
Xcmp11 vdda vddd 0 in11 phi phib phid phidb t11 vcl vch vbl comparator
Xcmp12 vdda vddd 0 in12 phi phib phid phidb t12 vcl vch vbl comparator
Xcmp13 vdda vddd 0 in13 phi phib phid phidb t13 vcl vch vbl comparator
Xcmp14 vdda vddd 0 in14 phi phib phid phidb t14 vcl vch vbl comparator
Vs15 in15 ci15 DC 0
Xcmp15 vdda vddd 0 ci15 phi phib phid phidb t15 vcl vch vbl comparator
Xencoder vddd 0 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 ck d3 d2 d1 d0 encoder

* OUTPUT LOADS, the next stage's input and wire
Cd3 d3 0 50f
Cd2 d2 0 50f
Cd1 d1 0 50f
Cd0 d0 0 50f

.control
set num_threads=1
set missed = 0
foreach k 1 8 15
  let kk = $k
  let lo = (2 * kk - 2) * 1e-6
  let hi = (2 * kk) * 1e-6
  alter @ipix[pulse] = [ $&lo $&hi 36.25n 1n 1n 24n 50n ]
  save clk vddd t$k i(vs$k)
  tran 0.05n 160n 0 0.25n
  let half = mean(v(vddd)) / 2

  * A failed meas keeps its old value, so each result starts from a value it cannot take.
  let trise = -1
  let tfall = -1
  let irise = 1
  let ifall = 1
  meas tran trise when v(t$k)=$&half rise=1 from=110.25n to=134.25n
  meas tran tfall when v(t$k)=$&half fall=1 from=135.25n to=159.25n
  meas tran irise find i(vs$k) at=110.25n
  meas tran ifall find i(vs$k) at=135.25n
  if irise = 1 or ifall = 1
    echo "comparator $k: input current at the sampling edge not measured"
    quit 1
  end

  * A comparator that misses its decision is reported and the run fails after the last one.
  let orise = irise * 1e6
  let ofall = ifall * 1e6
  echo "comparator $k, input above its threshold:"
  if trise < 0
    echo "no decision within the period after edge 4"
    set missed = 1
  else
    let drise = (trise - 110.25e-9) * 1e9
    echo "decision_ns = $&drise"
  end
  echo "overdrive_ua = $&orise"
  echo "comparator $k, input below its threshold:"
  if tfall < 0
    echo "no decision within the period after edge 5"
    set missed = 1
  else
    let dfall = (tfall - 135.25e-9) * 1e9
    echo "decision_ns = $&dfall"
  end
  echo "overdrive_ua = $&ofall"
  destroy all
end
if $missed = 1
  quit 1
end
.endc
.end
