* xs is the amplifier's sense of x, tied to x at the top level (a Kelvin tap at M1's source);
* the loop bench opens the regulated-cascode loop there.
.subckt rgc_input vdda vss x xs d gn xref dref iref vbp vcp vcn

* COMMON-GATE DEVICE, OWN WELL AT X
XM1 d g1 x x sky130_fd_pr__pfet_01v8 W=60 L=0.5 m=2 mult=2 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 120 um in two 60 um halves, inside the binned models' 100 um; wide and short: near weak inversion at 72 uA, so x moves less on a step and the gate stays above 0.15 V at ss, cold

* EXTRA CURRENT THROUGH M1
* 32 uA more through M1 raises its gm at zero column current, so the 2 pF column settles
* through M1 in about 2 ns and x moves less on a full-scale step. The current leaves d
* again before the master, so no copy or leg carries it. Feed and sink are both cascoded
* iref units at the same drain voltage, and the PMOS master sits at the units' VSD, so the
* two ends come from one current and track over process, supply and temperature.
XMef fe iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 128 iref units, 32 uA into the PMOS master
XMefc ie vcnq fe vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ holds fe at the sink's drain voltage
XMem pm ie vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as large as the source it copies to
XMemc ie vcpq pm pm sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1 uA per um, as the x reference follower, so pm sits at x's level; own well at pm, as the follower
XMex x ie vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA units at 0.35 V VSD, as the bias legs
XMes se iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMef
XMesc d vcnq se vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ d sees this one drain, not 128

* AUXILIARY AMPLIFIER, FOLDED CASCODE
XMat ta iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 uA tail: slews g1 (about 1 pF) at 15 V/us
XMa1 f1 xs ta vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input at x; strong inversion keeps gm near 60 uS at 8 uA, so the tail slews without a faster loop
XMa2 f2 xref ta vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMa1
XMt1 f1 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 uA, 8 uA folded: the whole tail can slew either way
XMt2 f2 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMt1
XMc1 g1 vcpq f1 vdda sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fold cascode, 8 uA
XMc2 n2 vcpq f2 vdda sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMc1
XMn2 n2 n2 vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror diode, 8 uA
XMn1 g1 n2 vss vss sky130_fd_pr__nfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sink at g1: wide for a low saturation voltage, g1 falls to 0.19 V at ss, cold
XCg1 vdda g1 vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=10 m=20 mult=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 17 pF: the loop crosses near 0.5 MHz, far under the input's band, so the input impedance stays that of M1 (resistive) over the signal band

* ACTIVE DIODE: FOLDED-CASCODE OTA HOLDS D AT DREF, DRIVES THE GATE LINE
XMgt tg iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=480 mult=480 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 120 uA tail: slews the 4 pF gate line at 30 V/us
XMg1 h1 d tg vss sky130_fd_pr__nfet_01v8 W=10 L=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ input at d; short, because its gate is most of the load at d
XMg2 h2 dref tg vss sky130_fd_pr__nfet_01v8 W=10 L=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XMg1
XMh1 h1 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 m=70 mult=70 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 140 uA: 80 uA folded with the tail balanced
XMh2 h2 vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 m=70 mult=70 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMh1
XMk1 q1 vcpq h1 vdda sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ fold cascode
XMk2 gn vcpq h2 vdda sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as XMk1
XMq1 q1 q1 vss vss sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ wide: its VGS sits near gn's, so the drains balance, and its pole stays far above the crossover
XMq2 gn q1 vss vss sky130_fd_pr__nfet_01v8 W=24 L=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ as XMq1
* d above the OTA's input range (near x) is a second stable state with the OTA dead. This
* follower lifts gn whenever d sits a threshold above it, and is off in normal operation.
XMsu vdda d gn vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and narrow: no leakage into gn at ff, hot

* TERMINATION OF D
* d is held low-impedance by a diode of dref's own units, fed by units of dref's own
* source at the same drain voltage. At d = dref the diode takes exactly its feed, so the
* master's current keeps no offset from it, and d's impedance stays resistive over the
* loop's band with no pole-zero pair. The OTA's reference is dref itself, which d never
* loads, so a collapsed d cannot drag the reference down with it.
XMtf d vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 m=24 mult=24 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 48 uA, units of the dref source
XMtd d d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 m=12 mult=12 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ units of the dref diode; L = 2 keeps its gate under 10 fF per unit

* QUIET CASCODE GATES
* The comparators kick vcn and vcp every clock edge. Through the extra-current cascodes
* those kicks reached d and moved the master's current by 1.5 uA peak to peak, 0.5 uA on
* average, so the input path takes its cascode gates through its own RC filters.
XRqn vcn vcnq vss sky130_fd_pr__res_high_po w=0.35 l=60 $ about 55 kohm: with 1.6 pF, 90 ns
XCqn vss vcnq vss vss sky130_fd_pr__nfet_01v8 W=10 L=10 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS capacitor, about 1.6 pF
XRqp vcp vcpq vss sky130_fd_pr__res_high_po w=0.35 l=60 $ as XRqn
XCqp vdda vcpq vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=10 m=2 mult=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS: vcp sits too low to invert an NMOS capacitor

* ESTIMATED WIRE LOADS, leave once drawn
Cw1 x vss 50f
Cw2 d vss 40f
Cw3 g1 vss 20f
.ends rgc_input
