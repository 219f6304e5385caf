rhiqcol input_step: settling of the input path after full-scale column steps
* The leaves are wired as in the top level, with a 0 V source between M1's drain (dm) and
* the NMOS master (d) to read the current that reaches the master. The comparators are
* held in reset. The column current steps from 0 to 32 uA at 300 ns and back at 600 ns
* with 0.5 ns edges; a step has settled when the master current stays within 0.25 LSB
* (0.5 uA) of its level 290 ns later. Budget: 20 ns at the slow corner.

.include ../spice/rhiqcol.sp

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Iref 0 iref 16u

* COLUMN: the pixels source current into col
Ipix 0 pix PWL(0 0 300n 0 300.5n 32u 600n 32u 600.5n 0)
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


Vm dm d DC 0

* LEAVES
Xbias vdda 0 iref vbp vcn vcp xref dref ibm idac ref_bias
Xdac vdda vddd 0 col x test dac6 dac5 dac4 dac3 dac2 dac1 dac0 iref vbp vcp xref idac test_dac
Xinput vdda 0 x x dm gn xref dref iref vbp vcp idac rgc_input
Xarray vdda 0 x d gn vcn vcp iref ibm trim4 trim3 trim2 trim1 trim0 in1 in2 in3 in4 in5 in6 in7 in8 in9 in10 in11 in12 in13 in14 in15 mirror_array
Xcmp1 vdda vddd 0 in1 phi phib phid phidb t1 vcn vcp comparator
Xcmp2 vdda vddd 0 in2 phi phib phid phidb t2 vcn vcp comparator
Xcmp3 vdda vddd 0 in3 phi phib phid phidb t3 vcn vcp comparator
Xcmp4 vdda vddd 0 in4 phi phib phid phidb t4 vcn vcp comparator
Xcmp5 vdda vddd 0 in5 phi phib phid phidb t5 vcn vcp comparator
Xcmp6 vdda vddd 0 in6 phi phib phid phidb t6 vcn vcp comparator
Xcmp7 vdda vddd 0 in7 phi phib phid phidb t7 vcn vcp comparator
Xcmp8 vdda vddd 0 in8 phi phib phid phidb t8 vcn vcp comparator
Xcmp9 vdda vddd 0 in9 phi phib phid phidb t9 vcn vcp comparator
Xcmp10 vdda vddd 0 in10 phi phib phid phidb t10 vcn vcp comparator
Xcmp11 vdda vddd 0 in11 phi phib phid phidb t11 vcn vcp comparator
Xcmp12 vdda vddd 0 in12 phi phib phid phidb t12 vcn vcp comparator
Xcmp13 vdda vddd 0 in13 phi phib phid phidb t13 vcn vcp comparator
Xcmp14 vdda vddd 0 in14 phi phib phid phidb t14 vcn vcp comparator
Xcmp15 vdda vddd 0 in15 phi phib phid phidb t15 vcn vcp comparator


.control
set num_threads=1
save i(vm) v(x) v(xinput.g1) v(gn)
tran 0.1n 890n 0 0.5n
let im = i(vm) * 1e6
wrdata step.txt im v(x) v(xinput.g1) v(gn)
meas tran i_low find im at=290n
meas tran i_high find im at=590n
meas tran i_end find im at=890n
let up_lo = i_high - 0.5
let up_hi = i_high + 0.5
let dn_lo = i_end - 0.5
let dn_hi = i_end + 0.5
* the last time the current is outside the band, after each step
let t_up = 0
let t_dn = 0
let tv = time
let n = length(tv)
let k = 0
while k < n
  if tv[k] > 300n
    if tv[k] < 600n
      if im[k] < up_lo
        let t_up = tv[k]
      end
      if im[k] > up_hi
        let t_up = tv[k]
      end
    else
      if im[k] < dn_lo
        let t_dn = tv[k]
      end
      if im[k] > dn_hi
        let t_dn = tv[k]
      end
    end
  end
  let k = k + 1
end
let settle_up_ns = (t_up - 300n) * 1e9
let settle_down_ns = (t_dn - 600n) * 1e9
echo "master_low_ua = $&i_low"
echo "master_high_ua = $&i_high"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
.endc
.end
