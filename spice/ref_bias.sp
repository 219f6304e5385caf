.subckt ref_bias vdda vss iref vbp vcn vcp xref dref ibm idac vbl vcl vch

* IREF DIODE
XMir iref iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=64 mult=64 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 64 units, 0.25 uA each

* SINKS FROM THE UNIT LINE
XMbm ibm iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=32 mult=32 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 uA standing bias
XMdc idac iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=16 mult=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 4 uA DAC master feed
XMsp vbp iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA
XMsc vcp iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA
XMsl vbl iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA

* PMOS CURRENT LINE
XMbp vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA unit, low density for 0.35 V VSD

* COMPARATOR LOAD LINE
* The preamplifier loads swing with every decision and kick their gate line, so they get a
* line of their own, kept off vbp, which sets dref and the cascode gates.
XMbl vbl vbl vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA unit; VSG leaves its sink 0.25 V at ss cold, loads match at 0.5%

* COMPARATOR CLAMP LINES
* Replicas of the preamplifier's XMa at a sixteenth and at twice its current density sit
* about 0.2 V under and over the comparators' reset level at every corner, and replicas of
* the clamps on them set vcl and vch, so each clamp carries its 2 uA knee current there.
* vcl sits within 0.3 V of the supply at ss cold, so its feed has a low-overdrive line vbk.
XMsa va vbl vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA, one vbl unit
XMva va va vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 m=4 mult=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ four XMa units at 0.5 uA each, a sixteenth of its density
XMbk vbk vbk vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide: 2 uA at under 0.2 V of overdrive
XMsk vbk iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA
XMsb vcl vbk vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA knee current, saturated at 0.25 V
XMvc vcl vcl va vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the clamp XMcl
XCcl vss vcl vss vss sky130_fd_pr__nfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS capacitor, takes the 30 clamps' kicks
XMsd vh vbl vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 m=9 mult=9 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 18 uA: 16 uA for XMha, 2 uA for XMhc
XMha vh vh vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMa, twice its current
XMhc vch vch vh vdda sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the clamp XMch
XMhs vch iref vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 uA knee current
XCch vdda vch vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS capacitor, PMOS: vch sits too low for an NMOS one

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
XCbl vdda vbl vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ MOS capacitor, takes the 30 loads' drain kicks
XCcp vdda vcp vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS: vcp sits too low to invert an NMOS capacitor

* ESTIMATED WIRE LOADS, leave once drawn
Cw1 iref vss 60f
Cw2 vcn vss 80f
Cw3 vcp vss 80f
Cw4 vbp vss 50f
Cw5 vbl vss 80f
Cw6 vcl vss 80f
Cw7 vch vss 80f
.ends ref_bias
