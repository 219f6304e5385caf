rhiqcol input_offset: master current less the standing bias, column at 0 uA
* The leaves are wired as in the top level, with 0 V sources at the array's d and ibm,
* because the extracted array renumbers its devices and device probes find nothing there.
* The figure is read before the first rising clock edge, with the comparators still in the
* reset of the operating point. At tt it lay within 0.004 uA of the headroom bench's
* reading before the sixth edge, when that bench still read device probes (schematic
* array), and within 0.001 uA of a copy of this deck that named the extracted devices.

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

* COLUMN: no pixel current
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
save i(vmaster) i(vbias)
tran 0.1n 10.05n 0 1n
let last = length(time) - 1
let offset_ua = (i(vmaster)[last] - i(vbias)[last]) * 1e6
echo "master_offset_ua = $&offset_ua"
.endc
.end
