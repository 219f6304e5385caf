.subckt clock_driver vddd vss clk phi phib ck iref phid phidb

* INPUT STAGE, c1 = not clk
XMi1p c1 clk vddd vddd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the three output stages at fanout near 8
XMi1n c1 clk vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the PMOS width: equal rise and fall

* PHI = clk, two stages: 15 latches of about 6 fF, phib's stage and wire, near 200 fF
XMa2p phi c1 vddd vddd sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6 $ 200 fF edge near 0.2 ns
XMa2n phi c1 vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ half of the PMOS width: the phi line drives 15 comparators

* PHIB = not clk, from phi: one gate delay behind phi, 15 NMOS reset gates and wire
XMb1p phib phi vddd vddd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 80 fF load
XMb1n phib phi vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of its PMOS, drives 15 phib gates

* CK = clk, two stages: four flip-flops of about 10 fF each and wire
XMc1p ck c1 vddd vddd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 80 fF load, same stage count as phi
XMc1n ck c1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of its PMOS, drives four flip-flops

* PHID = phi delayed by T_int, which fires the latches, and PHIDB
* The delay is a ramp on dl from a current copied from iref, so it stretches far less at
* the slow corner than a gate chain would. The copy has its own PMOS diode and runs all
* the time, sunk by XMkr in reset: switching it on and off kicked its gate line by 0.1 V
* and halved the ramp.
XMks ik iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 iref units, 2 uA
XMkd ik ik vddd vddd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA unit as in ref_bias
XMkm dl ik vddd vddd sky130_fd_pr__pfet_01v8 W=3 L=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 uA ramp current: phid about 3.5 ns after the clock edge at ss cold, so the preamplifier has time to move nb
XMkr dl phib vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sinks the ramp current in reset within 20 mV of ground
XMd1p d1 dl vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest: its gate is the ramp's load, and a weak PMOS trips early
XMd1n d1 dl vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: the ramp sets the delay, not this stage
XMd2p phid d1 vddd vddd sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 15 latch tails, phidb's stage and wire, near 120 fF
XMd2n phid d1 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives 15 latch tails
XMd3p phidb phid vddd vddd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 15 input-pair switches and wire
XMd3n phidb phid vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of its PMOS

* ESTIMATED WIRE LOADS, leave once drawn
Cwc1 c1 vss 5f
Cwphi phi vss 100f
Cwphib phib vss 50f
Cwck ck vss 40f
Cwphid phid vss 50f
Cwphidb phidb vss 50f
.ends clock_driver
