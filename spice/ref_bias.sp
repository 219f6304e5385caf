.subckt ref_bias vdda vss iref vbp vcn vcp xref dref ibm idac

* IREF DIODE
XMir iref iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 64 units, 0.25 uA each

* SINKS FROM THE UNIT LINE
XMbm ibm iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 uA standing bias
XMdc idac iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA DAC master feed
XMsp vbp iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA
XMsc vcp iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA

* PMOS CURRENT LINE
XMbp vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA unit, low density for 0.35 V VSD

* NMOS CASCODE GATE
XMpn vcn vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA
XMdn vcn vcn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=10 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ low density, vcn one VGS plus 0.45 V

* PMOS CASCODE GATE
XMdp vcp vcp vdda vdda sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ low density, cascode sources near vdda - 0.35

* X REFERENCE
XMxs xref vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA
XMxf vss vcp xref xref sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower, same density as the leg cascodes

* D REFERENCE
XMds dref vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 uA: one unit of the d termination's feed, doubled
XMdd dref dref vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ VGS near 0.95 V; unit of d's termination diode

* DECOUPLING
XCxr vss xref vss vss sky130_fd_pr__nfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS capacitor, about 0.8 pF
XCdr vss dref vss vss sky130_fd_pr__nfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS capacitor, about 0.8 pF
XCcn vss vcn vss vss sky130_fd_pr__nfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ takes the 15 clamps' gate kicks
XCcp vdda vcp vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS: vcp sits too low to invert an NMOS capacitor

* ESTIMATED WIRE LOADS, leave once drawn
Cw1 iref vss 60f
Cw2 vcn vss 80f
Cw3 vcp vss 80f
Cw4 vbp vss 50f
.ends ref_bias
