.subckt test_dac vdda vddd vss col x test dac6 dac5 dac4 dac3 dac2 dac1 dac0 iref vbp vcp xref idac

* MASTER AT THE UNITS' OWN VSD
* The master is diode-connected through a cascode: the 4 uA feed (port idac, from ref_bias)
* pulls the gate line idac down until the master carries it. The OTA holds the master's
* drain dm at xref, the level the units see at x, by driving the cascode's gate vc; dm
* follows vc as a source follower, so the OTA loop has one slow pole, and the diode loop
* is one pole on the gate line. (An OTA that drove the gate line with the master's drain
* as a second high-impedance node oscillated near 17 MHz.)
XMdm dm idac vdda vdda sky130_fd_pr__pfet_01v8 W=1.5 L=2 m=8 mult=8 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ 8 units, 4 uA feed
XMcd idac vc dm vdda sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode: wide and short, 0.55 V VSD keeps it saturated
XMat ta iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA tail
XMa1 f1 dm ta vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ inverting input: vc falls as dm rises
XMa2 f2 xref ta vss sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMa1
XMt1 f1 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA, 2 uA folded
XMt2 f2 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMt1
XMc1 vc vcp f1 vdda sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fold cascode
XMc2 n2 vcp f2 vdda sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMc1
XMn2 n2 n2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror diode
XMn1 vc n2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink at vc, which sits near 0.65 V
XCvc vss vc vss vss sky130_fd_pr__nfet_01v8 W=8 L=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 0.6 pF: the OTA's dominant pole, crossover near 25 MHz for 60 deg
XCbd vdda idac vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ holds the gate line while units switch

* BINARY UNITS, 0.5 UA EACH
XMu0 u0 idac vdda vdda sky130_fd_pr__pfet_01v8 W=1.5 L=2 m=1 mult=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ 1 units of the master unit, 0.5 uA
XMu1 u1 idac vdda vdda sky130_fd_pr__pfet_01v8 W=1.5 L=2 m=2 mult=2 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ 2 units of the master unit, 1 uA
XMu2 u2 idac vdda vdda sky130_fd_pr__pfet_01v8 W=1.5 L=2 m=4 mult=4 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ 4 units of the master unit, 2 uA
XMu3 u3 idac vdda vdda sky130_fd_pr__pfet_01v8 W=1.5 L=2 m=8 mult=8 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ 8 units of the master unit, 4 uA
XMu4 u4 idac vdda vdda sky130_fd_pr__pfet_01v8 W=1.5 L=2 m=16 mult=16 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ 16 units of the master unit, 8 uA
XMu5 u5 idac vdda vdda sky130_fd_pr__pfet_01v8 W=1.5 L=2 m=32 mult=32 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ 32 units of the master unit, 16 uA
XMu6 u6 idac vdda vdda sky130_fd_pr__pfet_01v8 W=1.5 L=2 m=64 mult=64 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ 64 units of the master unit, 32 uA

* UNIT SWITCHES INTO X
XMw0 x e0 u0 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch: drop under 10 mV at its unit current
XMw1 x e1 u1 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch: drop under 10 mV at its unit current
XMw2 x e2 u2 vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch: drop under 10 mV at its unit current
XMw3 x e3 u3 vdda sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ width grows with the current so the drop stays under 10 mV
XMw4 x e4 u4 vdda sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ width grows with the current so the drop stays under 10 mV
XMw5 x e5 u5 vdda sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30 $ drop under 10 mV at 16 uA
XMw6 x e6 u6 vdda sky130_fd_pr__pfet_01v8 W=6.72 L=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02 $ drop under 10 mV at 32 uA

* SWITCH DRIVE: E = NAND(ENABLE, DAC BIT)
XMe0a e0 en vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: the gate loads are under 10 fF and a code holds for a whole clock
XMe0b e0 dac0 vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the other pull-up
XMe0c e0 en e0x vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ stack of 2 at minimum width: the largest load is the 6.72 um switch gate, and the DAC has a whole cycle to settle
XMe0d e0x dac0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the upper NAND device
XMe1a e1 en vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND pull-up, minimum
XMe1b e1 dac1 vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the other pull-up
XMe1c e1 en e1x vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND stack of two, minimum: drives one switch gate
XMe1d e1x dac1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the upper NAND device
XMe2a e2 en vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND pull-up, minimum
XMe2b e2 dac2 vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the other pull-up
XMe2c e2 en e2x vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND stack of two, minimum: drives one switch gate
XMe2d e2x dac2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the upper NAND device
XMe3a e3 en vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND pull-up, minimum
XMe3b e3 dac3 vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the other pull-up
XMe3c e3 en e3x vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND stack of two, minimum: drives one switch gate
XMe3d e3x dac3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the upper NAND device
XMe4a e4 en vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND pull-up, minimum
XMe4b e4 dac4 vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the other pull-up
XMe4c e4 en e4x vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND stack of two, minimum: drives one switch gate
XMe4d e4x dac4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the upper NAND device
XMe5a e5 en vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND pull-up, minimum
XMe5b e5 dac5 vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the other pull-up
XMe5c e5 en e5x vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND stack of two, minimum: drives one switch gate
XMe5d e5x dac5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the upper NAND device
XMe6a e6 en vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMe0a; slow edges here also soften the unit switch's charge kick into x
XMe6b e6 dac6 vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the other pull-up
XMe6c e6 en e6x vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND stack of two, minimum: drives one switch gate
XMe6d e6x dac6 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as the upper NAND device

* MAKE-BEFORE-BREAK TIMING
* td is test delayed by about 3 ns. The park switch closes on test and opens on td; the column
* switch opens on td and closes on test, so col always has a path.
XMd1 tn1 test vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L, slow stage
XMd2 tn1 test vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMd1
XCd1 vss tn1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay capacitor
XMd3 td tn1 vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long L, slow stage
XMd4 td tn1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMd3
XCd2 vss td vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay capacitor, as XCd1
* enb = NAND(test, td), en = NOT enb
XMg1 enb test vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum NAND pull-up
XMg2 enb td vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMg1
XMg3 enb test gx vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND stack, minimum: drives one inverter
XMg4 gx td vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMg3
XMg5 en enb vddd vddd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS: en drives seven NANDs and the column switch's NMOS
XMg6 en enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, half of XMg5
* pkb = NOR(test, td): low parks the column
XMk1 pky test vddd vddd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ stack of 2 PMOS, doubled so pkb rises about as fast as it falls
XMk2 pkb td pky vddd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR stack of two: twice the width
XMk3 pkb test vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum NOR pull-down
XMk4 pkb td vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMk3

* COLUMN SWITCH, PMOS-DOMINANT
XMcp col en x vdda sky130_fd_pr__pfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 250 ohm at x = vdda - 0.35, ss cold
XMcn col enb x vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ little help near 1.45 V, kept small

* PARK CLAMP
XMpk col pkb pk vdda sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ park switch: wide and short, its drop at 32 uA stays small against the clamp
XMpb pk vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 m=4 mult=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 uA keeps the clamp on at zero column current
XMpd vss vss pk pk sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode, VSG near 1.45 V at 24 uA

* ESTIMATED WIRE LOADS, leave once drawn
Cw1 x vss 40f
Cw2 col vss 30f
Cw3 idac vss 30f
.ends test_dac
