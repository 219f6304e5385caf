rhiqcol input_step: settling and delay of the input path, column to comparator inputs
* The leaves are wired as in the top level, with a 0 V source in front of every comparator
* input and one at col. The comparators are held in reset, so each input is a low-impedance
* node. Full-scale steps (0 to 32 uA and back, 0.5 ns edges) come at 300 ns and 600 ns; a
* step has settled when every comparator input stays within 0.25 LSB (0.5 uA) of its level
* 290 ns later, and its drift is the largest change of any comparator input from 30 to
* 300 ns after it. From 900 ns the column moves to 1.5, 7.5, 15.5, 23.5 and 29.5 uA, holds for
* 250 ns, and steps up by 1 uA; the delay is taken at the half-way points of the col current
* and of comparator 8's input current.

.include ../spice/rhiqcol.sp

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Iref 0 iref 16u

* COLUMN: the pixels source current into col
Ipix 0 pix PWL(0n 0u 300n 0u 300.5n 32u 600n 32u 600.5n 0u 900n 0u 900.5n 1.5u 1150n 1.5u 1150.5n 2.5u 1250n 2.5u 1250.5n 7.5u 1500n 7.5u 1500.5n 8.5u 1600n 8.5u 1600.5n 15.5u 1850n 15.5u 1850.5n 16.5u 1950n 16.5u 1950.5n 23.5u 2200n 23.5u 2200.5n 24.5u 2300n 24.5u 2300.5n 29.5u 2550n 29.5u 2550.5n 30.5u)
Cpix pix 0 2p
Rcol pix colr 250
Vcs colr col DC 0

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
Xinput vdda 0 x x d gn xref dref iref vbp vcp vcn rgc_input
Xarray vdda 0 x d gn vcn vcp iref ibm trim4 trim3 trim2 trim1 trim0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 mirror_array

* COMPARATORS BEHIND CURRENT SENSES
Vs1 in1 ci1 DC 0
Xcmp1 vdda vddd 0 ci1 phi phib phid phidb t1 vcl vch vbl comparator
Vs2 in2 ci2 DC 0
Xcmp2 vdda vddd 0 ci2 phi phib phid phidb t2 vcl vch vbl comparator
Vs3 in3 ci3 DC 0
Xcmp3 vdda vddd 0 ci3 phi phib phid phidb t3 vcl vch vbl comparator
Vs4 in4 ci4 DC 0
Xcmp4 vdda vddd 0 ci4 phi phib phid phidb t4 vcl vch vbl comparator
Vs5 in5 ci5 DC 0
Xcmp5 vdda vddd 0 ci5 phi phib phid phidb t5 vcl vch vbl comparator
Vs6 in6 ci6 DC 0
Xcmp6 vdda vddd 0 ci6 phi phib phid phidb t6 vcl vch vbl comparator
Vs7 in7 ci7 DC 0
Xcmp7 vdda vddd 0 ci7 phi phib phid phidb t7 vcl vch vbl comparator
Vs8 in8 ci8 DC 0
Xcmp8 vdda vddd 0 ci8 phi phib phid phidb t8 vcl vch vbl comparator
Vs9 in9 ci9 DC 0
Xcmp9 vdda vddd 0 ci9 phi phib phid phidb t9 vcl vch vbl comparator
Vs10 in10 ci10 DC 0
Xcmp10 vdda vddd 0 ci10 phi phib phid phidb t10 vcl vch vbl comparator
Vs11 in11 ci11 DC 0
Xcmp11 vdda vddd 0 ci11 phi phib phid phidb t11 vcl vch vbl comparator
Vs12 in12 ci12 DC 0
Xcmp12 vdda vddd 0 ci12 phi phib phid phidb t12 vcl vch vbl comparator
Vs13 in13 ci13 DC 0
Xcmp13 vdda vddd 0 ci13 phi phib phid phidb t13 vcl vch vbl comparator
Vs14 in14 ci14 DC 0
Xcmp14 vdda vddd 0 ci14 phi phib phid phidb t14 vcl vch vbl comparator
Vs15 in15 ci15 DC 0
Xcmp15 vdda vddd 0 ci15 phi phib phid phidb t15 vcl vch vbl comparator

.control
set num_threads=1
save i(vcs) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7) i(vs8) i(vs9) i(vs10) i(vs11) i(vs12) i(vs13) i(vs14) i(vs15) v(x) v(d) v(gn) v(dref)
tran 0.1n 2650n 0 0.5n
wrdata step.txt i(vcs) i(vs1) i(vs8) i(vs15) v(x) v(d) v(gn) v(dref)

* FULL-SCALE SETTLING, worst comparator input
let t_up = 0
let t_dn = 0
let k = 1
while k le 15
  let ik = i(vs$&k) * 1e6
  meas tran f_up find i(vs$&k) at=590n
  meas tran f_dn find i(vs$&k) at=890n
  let out_up = abs(ik - f_up * 1e6) gt 0.5
  let out_dn = abs(ik - f_dn * 1e6) gt 0.5
  let in_up = (time gt 300n) * (time lt 590n)
  let in_dn = (time gt 600n) * (time lt 890n)
  let last_up = vecmax(time * out_up * in_up)
  let last_dn = vecmax(time * out_dn * in_dn)
  if last_up > t_up
    let t_up = last_up
  end
  if last_dn > t_dn
    let t_dn = last_dn
  end
  let k = k + 1
end
if t_up < 300n or t_dn < 600n
  echo "a full-scale step never left its band"
  quit 1
end
let settle_up_ns = (t_up - 300n) * 1e9
let settle_down_ns = (t_dn - 600n) * 1e9
let settling_ns = settle_up_ns
if settle_down_ns > settle_up_ns
  let settling_ns = settle_down_ns
end
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
echo "settling_ns = $&settling_ns"

* DRIFT, 30 TO 300 NS AFTER EACH FULL-SCALE STEP, worst comparator input
let drift = 0
let k = 1
while k le 15
  let ik = i(vs$&k) * 1e6
  meas tran a_up find i(vs$&k) at=330n
  meas tran a_dn find i(vs$&k) at=630n
  let win_up = (time ge 330n) * (time le 599n)
  let win_dn = (time ge 630n) * (time le 899n)
  let dev_up = vecmax(abs(ik - a_up * 1e6) * win_up)
  let dev_dn = vecmax(abs(ik - a_dn * 1e6) * win_dn)
  if dev_up > drift
    let drift = dev_up
  end
  if dev_dn > drift
    let drift = dev_dn
  end
  let k = k + 1
end
echo "drift_ua = $&drift"

* SMALL-STEP DELAY, COL TO COMPARATOR 8
let delay = vector(5)
let dly = 0
meas tran c0 find i(vcs) at=1149n
meas tran c1 find i(vcs) at=1240n
meas tran m0 find i(vs8) at=1149n
meas tran m1 find i(vs8) at=1240n
let ch = (c0 + c1) / 2
let mh = (m0 + m1) / 2
let tc = 0
let tm = 0
meas tran tc when i(vcs)=ch cross=1 from=1149n to=1240n
meas tran tm when i(vs8)=mh cross=1 from=1149n to=1240n
if tc = 0 or tm = 0
  echo "delay at 2 uA not measured"
  quit 1
end
let dly = (tm - tc) * 1e9
let delay[0] = dly
echo "delay_2ua_ns = $&dly"
meas tran c0 find i(vcs) at=1499n
meas tran c1 find i(vcs) at=1590n
meas tran m0 find i(vs8) at=1499n
meas tran m1 find i(vs8) at=1590n
let ch = (c0 + c1) / 2
let mh = (m0 + m1) / 2
let tc = 0
let tm = 0
meas tran tc when i(vcs)=ch cross=1 from=1499n to=1590n
meas tran tm when i(vs8)=mh cross=1 from=1499n to=1590n
if tc = 0 or tm = 0
  echo "delay at 8 uA not measured"
  quit 1
end
let dly = (tm - tc) * 1e9
let delay[1] = dly
echo "delay_8ua_ns = $&dly"
meas tran c0 find i(vcs) at=1849n
meas tran c1 find i(vcs) at=1940n
meas tran m0 find i(vs8) at=1849n
meas tran m1 find i(vs8) at=1940n
let ch = (c0 + c1) / 2
let mh = (m0 + m1) / 2
let tc = 0
let tm = 0
meas tran tc when i(vcs)=ch cross=1 from=1849n to=1940n
meas tran tm when i(vs8)=mh cross=1 from=1849n to=1940n
if tc = 0 or tm = 0
  echo "delay at 16 uA not measured"
  quit 1
end
let dly = (tm - tc) * 1e9
let delay[2] = dly
echo "delay_16ua_ns = $&dly"
meas tran c0 find i(vcs) at=2199n
meas tran c1 find i(vcs) at=2290n
meas tran m0 find i(vs8) at=2199n
meas tran m1 find i(vs8) at=2290n
let ch = (c0 + c1) / 2
let mh = (m0 + m1) / 2
let tc = 0
let tm = 0
meas tran tc when i(vcs)=ch cross=1 from=2199n to=2290n
meas tran tm when i(vs8)=mh cross=1 from=2199n to=2290n
if tc = 0 or tm = 0
  echo "delay at 24 uA not measured"
  quit 1
end
let dly = (tm - tc) * 1e9
let delay[3] = dly
echo "delay_24ua_ns = $&dly"
meas tran c0 find i(vcs) at=2549n
meas tran c1 find i(vcs) at=2640n
meas tran m0 find i(vs8) at=2549n
meas tran m1 find i(vs8) at=2640n
let ch = (c0 + c1) / 2
let mh = (m0 + m1) / 2
let tc = 0
let tm = 0
meas tran tc when i(vcs)=ch cross=1 from=2549n to=2640n
meas tran tm when i(vs8)=mh cross=1 from=2549n to=2640n
if tc = 0 or tm = 0
  echo "delay at 30 uA not measured"
  quit 1
end
let dly = (tm - tc) * 1e9
let delay[4] = dly
echo "delay_30ua_ns = $&dly"

let delay_spread_ns = vecmax(delay) - vecmin(delay)
echo "delay_spread_ns = $&delay_spread_ns"
.endc
.end
