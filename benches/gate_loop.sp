rhiqcol gate_loop: phase margin of the active diode that drives the gate line gn, column at 0 and 40 uA
* The leaves are wired as in the top level, with gn opened between rgc_input (loop_out)
* and mirror_array (loop_in). The comparators are held in reset. The loop is run at the
* lowest and the highest master current, and each run prints its own phase margin.

.include ../spice/rhiqcol.sp

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Iref 0 iref 16u

* COLUMN: the pixels source current into col
Ipix 0 pix DC 0
Cpix pix 0 2p
Rcol pix col 250

* STATIC PINS through 1 kohm: trim 16, test off, DAC 0, latches in reset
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
Rphi phi 0 1k
Rphib hi phib 1k
Rphid phid 0 1k
Rphidb hi phidb 1k

* LEAVES
Xbias vdda 0 iref vbp vcn vcp xref dref ibm idac vbl vcl vch ref_bias
Xdac vdda vddd 0 col x test dac6 dac5 dac4 dac3 dac2 dac1 dac0 iref vbp vcp xref idac test_dac
Xinput vdda 0 x x d loop_out xref dref iref vbp vcp vcn rgc_input
Xarray vdda 0 x d loop_in vcn vcp iref ibm trim4 trim3 trim2 trim1 trim0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 mirror_array
Xcmp1 vdda vddd 0 in1 phi phib phid phidb t1 vcl vch vbl comparator
Xcmp2 vdda vddd 0 in2 phi phib phid phidb t2 vcl vch vbl comparator
Xcmp3 vdda vddd 0 in3 phi phib phid phidb t3 vcl vch vbl comparator
Xcmp4 vdda vddd 0 in4 phi phib phid phidb t4 vcl vch vbl comparator
Xcmp5 vdda vddd 0 in5 phi phib phid phidb t5 vcl vch vbl comparator
Xcmp6 vdda vddd 0 in6 phi phib phid phidb t6 vcl vch vbl comparator
Xcmp7 vdda vddd 0 in7 phi phib phid phidb t7 vcl vch vbl comparator
Xcmp8 vdda vddd 0 in8 phi phib phid phidb t8 vcl vch vbl comparator
Xcmp9 vdda vddd 0 in9 phi phib phid phidb t9 vcl vch vbl comparator
Xcmp10 vdda vddd 0 in10 phi phib phid phidb t10 vcl vch vbl comparator
Xcmp11 vdda vddd 0 in11 phi phib phid phidb t11 vcl vch vbl comparator
Xcmp12 vdda vddd 0 in12 phi phib phid phidb t12 vcl vch vbl comparator
Xcmp13 vdda vddd 0 in13 phi phib phid phidb t13 vcl vch vbl comparator
Xcmp14 vdda vddd 0 in14 phi phib phid phidb t14 vcl vch vbl comparator
Xcmp15 vdda vddd 0 in15 phi phib phid phidb t15 vcl vch vbl comparator

* LOOP BREAK
Vbreak loop_in loop_out DC 0 AC 1
Ibreak 0 loop_out DC 0 AC 0

* LOOP GAIN
* Middlebrook's double injection, which holds for any impedance on either side of the
* break. Tv = -v(loop_out) / v(loop_in) from the voltage run, Ti = current into the
* driving side over current into the load side from the current run (Ibreak into
* loop_out), and T = (Tv Ti - 1) / (Tv + Ti + 2).
* Sign: T is the return ratio with the feedback inversion taken out, so a stable
* negative-feedback loop starts near 0 deg and the phase margin is 180 + phase(T) at |T| = 1.
.control
set num_threads=1
save v(loop_out) v(loop_in) i(vbreak)
foreach icol 0 40
  let ua = $icol
  alter @ipix[dc] = $&ua * 1e-6
  alter @vbreak[acmag] = 1
  alter @ibreak[acmag] = 0
  ac dec 20 1 10g
  set vplot = $curplot
  alter @vbreak[acmag] = 0
  alter @ibreak[acmag] = 1
  ac dec 20 1 10g

  let tv = -{$vplot}.v(loop_out) / {$vplot}.v(loop_in)
  let ib = -i(vbreak)
  let ti = (1 - ib) / ib
  let tloop = (tv * ti - 1) / (tv + ti + 2)
  let tmag = mag(tloop)
  let tphase = cph(tloop) * 180 / pi
  let dc_gain_db = db(tmag[0])
  let dc_phase = tphase[0]
  echo "column current $icol uA:"

  * PHASE AT THE LOWEST FREQUENCY
  if abs(dc_phase) > 90
    echo "loop gain phase at the lowest frequency is $&dc_phase deg, not near 0"
    quit 1
  end

  * EXACTLY ONE UNITY CROSSING, FROM ABOVE
  let above = tmag gt 1
  let points = length(above)
  let changes = abs(above[1,points-1] - above[0,points-2])
  let crossings = mean(changes) * length(changes)
  if above[0] = 0
    echo "loop gain starts below 1"
    quit 1
  end
  if crossings ne 1
    echo "loop gain crosses 1 $&crossings times"
    quit 1
  end

  * A failed meas leaves the value set here, so each one is checked.
  let unity_hz = 0
  let phase_unity = 1e9
  meas ac unity_hz when tmag=1 fall=1
  meas ac phase_unity find tphase at=unity_hz
  if unity_hz <= 0
    echo "unity crossing not measured"
    quit 1
  end
  if phase_unity > 1e8
    echo "phase at the unity crossing not measured"
    quit 1
  end

  let pm = 180 + phase_unity
  let ugf_mhz = unity_hz / 1e6
  echo "phase_margin_deg = $&pm"
  echo "unity_gain_mhz = $&ugf_mhz"
  echo "dc_loop_gain_db = $&dc_gain_db"
end
.endc
.end
