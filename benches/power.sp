rhiqcol power: all supplies and iref at 40 MS/s with a mid-scale column current
* Averages over ten clock periods after ten conversions at 16 uA. The pixel current is
* the sensor's own and is left out.

.include ../spice/rhiqcol.sp

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Iref 0 iref 16u

* COLUMN: the pixels source current into col
Ipix 0 pix DC 16u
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
save vdda vddd iref vdda#branch vddd#branch
tran 0.1n 510.25n 0 1n
* instantaneous powers as vectors, then their averages over the ten periods
let pa = -v(vdda) * i(vdda)
let pd = -v(vddd) * i(vddd)
let pi = v(iref) * 16e-6
meas tran p_analog avg pa from=260.25n to=510.25n
meas tran p_digital avg pd from=260.25n to=510.25n
meas tran p_iref avg pi from=260.25n to=510.25n
let total = (p_analog + p_digital + p_iref) * 1000
let analog_mw = p_analog * 1000
let digital_mw = p_digital * 1000
let iref_mw = p_iref * 1000
echo "analog_mw = $&analog_mw"
echo "digital_mw = $&digital_mw"
echo "iref_mw = $&iref_mw"
echo "power_mw = $&total"
.endc
.end
