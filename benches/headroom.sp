rhiqcol headroom: operating points at the end of reset, column at 0 and 32 uA
* Levels are read 0.2 ns before the sixth rising clock edge (135.05 ns), after the
* latches have reset; every bias comes from iref, so no operating point is trusted alone.
* The leaves are wired as in the top level, and the master's and the standing bias's
* currents are read through 0 V sources at the array's d and ibm, because the extracted
* array renumbers its devices and device probes find nothing there.

.include ../spice/ref_bias.sp
.include ../spice/rgc_input.sp
.include ../spice/mirror_array.sp
.include ../spice/comparator.sp
.include ../spice/clock_driver.sp
.include ../spice/encoder.sp
.include ../spice/test_dac.sp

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

* LEAVES
Xbias vdda 0 iref vbp vcn vcp xref dref ibm idac vbl vcl vch ref_bias
Xdac vdda vddd 0 col x test dac6 dac5 dac4 dac3 dac2 dac1 dac0 iref vbp vcp xref idac test_dac
Xinput vdda 0 x x d gn xref dref iref vbp vcp vcn rgc_input
Vmaster d da DC 0
Vbias ibma ibm DC 0
Xarray vdda 0 x da gn vcn vcp iref ibma trim4 trim3 trim2 trim1 trim0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 mirror_array
Xclock vddd 0 clk phi phib ck iref phid phidb clock_driver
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
Xencoder vddd 0 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 ck d3 d2 d1 d0 encoder

* OUTPUT LOADS
Cd3 d3 0 50f
Cd2 d2 0 50f
Cd1 d1 0 50f
Cd0 d0 0 50f

.control
set num_threads=1
save all i(vmaster) i(vbias) @m.xinput.xm1.msky130_fd_pr__pfet_01v8[vds] @m.xinput.xm1.msky130_fd_pr__pfet_01v8[vdsat]
foreach icol 0 32
  let ua = $icol
  alter @ipix[dc] = $&ua * 1e-6
  tran 0.1n 136n 0 1n
  meas tran vdda find v(vdda) at=135.05n
  meas tran vx find v(x) at=135.05n
  meas tran vd find v(d) at=135.05n
  meas tran vg1 find v(xinput.g1) at=135.05n
  meas tran vidac find v(xdac.dm) at=135.05n
  meas tran vcol find v(col) at=135.05n
  meas tran imaster find i(vmaster) at=135.05n
  meas tran ibias find i(vbias) at=135.05n
  meas tran m1_vds find @m.xinput.xm1.msky130_fd_pr__pfet_01v8[vds] at=135.05n
  meas tran m1_vdsat find @m.xinput.xm1.msky130_fd_pr__pfet_01v8[vdsat] at=135.05n
  let vin = vector(15)
  let k = 1
  while k le 15
    meas tran vk find v(in$&k) at=135.05n
    let vin[k - 1] = vk
    let k = k + 1
  end
  let ins_min = vecmin(vin)
  let ins_max = vecmax(vin)
  let head_x = (vdda - vx) * 1000
  let head_unit = vdda - vx
  let head_master = vdda - vidac
  echo "column current $icol uA:"
  echo "vdd_minus_x_mv = $&head_x"
  echo "m1_gate_v = $&vg1"
  let head_m1 = vx - vd
  echo "x_minus_d_v = $&head_m1"
  echo "d_v = $&vd"
  echo "in_min_v = $&ins_min"
  echo "in_max_v = $&ins_max"
  echo "dac_units_vsd_v = $&head_unit"
  echo "dac_master_vsd_v = $&head_master"
  echo "col_v = $&vcol"
  let master_ua = imaster * 1e6
  let m1_margin = abs(m1_vds) - abs(m1_vdsat)
  echo "master_ua = $&master_ua"
  let offset_ua = (imaster - abs(ibias)) * 1e6 - $icol
  echo "master_offset_ua = $&offset_ua"
  echo "m1_vsd_minus_vdsat_v = $&m1_margin"
  destroy all
end
.endc
.end
