.subckt comparator vdda vddd vss in phi phib phid phidb t vcn vcp

* INPUT NODE CLAMPS
* Unclamped, in runs to a rail and a copy or leg drops out of saturation, and its channel
* charge kicks the shared gate line. Each clamp is a follower on a cascode gate. The NMOS
* clamp sits only 0.4 V below the reset level, so it is kept narrow: a wide one leaks into
* in near the decision.
XMcl vdda vcn in vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow: under 1 nA at the reset level, in above 0.25 V at 40 uA
XMch vss vcp in vdda sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ holds in near the legs' cascode source at 34 uA

* PREAMPLIFIER, IN TO NB
XMn1 nb in vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the first cut: at ss cold half this width could not follow a current that arrives only at release
XMp1 nb in vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide: high-VT PMOS balances the NMOS, trip near 0.7 V

* AUTO-ZERO AND SAMPLE SWITCHES, ON WHILE PHI IS LOW
* While the switches are closed in and nb are one node at the preamplifier's own trip
* point, which takes the difference current, and nr holds in's level. The latch compares
* nb with nr, so neither the preamplifier's offset nor the latch's kickback reaches in.
* nr samples in, not nb: at a large difference current the auto-zero switch drops up to
* 0.27 V, and nr taken from nb sat near 0.5 V, where the input pair hardly conducts, so
* the latch decided on its own offset.
* The switches' charge left on in is amplified into nb and reads as a current of about
* q / T_int. XMdb puts charge of the same sign on nb, which pulls the other way, and its
* width sets the mean offset at tt.
XMzn in phib nb vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest: least charge on in, still settles in reset at ss cold
XMzp in phi nb vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMzn, conducts when in sits high
XMsn in phib nr vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest: least charge on in
XMsp in phi nr vdda sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMsn
XMdn nr vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dummy, off, as XMn1's drain
XMdp nr vdda vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ dummy, off, as XMp1's drain
XMdb nb phib nb vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy, shorted: mean offset -0.32 uA without it, -0.09 uA at W = 1 um (tt, 10 samples)

* INPUT PAIR, ON FOR T_INT
* Between phi and phid the pair discharges the precharged on and op by amounts that
* follow nb - nr. Its gates sit near 0.6 V at ss cold, far too low to carry the
* regeneration, so it only sets the imbalance and is switched off once the latch fires.
XMia on nb ti vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 um2: at W/L = 1/0.15 this pair alone gave 0.21 uA sigma
XMib op nr ti vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMia
XMe1 ti phidb tj vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off once the latch fires, so no static current
XMe2 tj phi vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off in reset; wide, so the pair keeps its gain

* LATCH, PRECHARGED WHILE PHI IS LOW, FIRED BY PHID
* Precharge ends with the input's release at phi. The NMOS pair regenerates from gates at
* the supply through its own tail, so its speed does not hang on the input level.
* Regeneration is slowed on purpose by the long tail and the two MOS capacitors. With a
* tail of W/L = 2/0.15 it took about 40 ps, and ngspice at the benches' 1 ns maximum step
* resolved it the wrong way in some cycles, even with trtol = 1.
XMt ts phid vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long: limits the tail current
XMxa on op ts vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regenerating pair, 0.6 um2 like the input pair
XMxb op on ts vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMxa
XMya on op vddd vddd sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the high side, same area as XMxa
XMyb op on vddd vddd sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMya
XMpa on phi vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge, smallest: 12 ns to do it
XMpb op phi vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMpa
XMca vss on vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ MOS capacitor, about 8 fF, slows regeneration
XMcb vss op vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMca

* LATCH OUTPUT INVERTERS
* on and op can fall far during T_int. Loaded straight by the SR latch, whichever of its
* outputs was low kicked its input up through the gate-drain capacitance, so every
* decision leaned toward the previous one. These inverters start from the same state in
* every cycle.
XMn1a sn on vddd vddd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS: equal edges
XMn1b sn on vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half of the sense inverter, minimum
XMn2a rn op vddd vddd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMn1a
XMn2b rn op vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMn1b

* SR LATCH, NOR, HOLDS T THROUGH RESET
XMs1 q rn sx vddd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two PMOS in series: four times the NMOS
XMs2 sx qb vddd vddd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NOR stack of two: twice the PMOS width
XMs3 q rn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum NOR pull-down
XMs4 q qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMs3
XMr1 qb sn rx vddd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as XMs1
XMr2 rx q vddd vddd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as XMs2
XMr3 qb sn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMs3
XMr4 qb q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMs3

* OUTPUT BUFFER
XMo1 t qb vddd vddd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives the encoder's input and wire
XMo2 t qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives the encoder gate only
XMo3 tq q vddd vddd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ dummy load, keeps q and qb alike
XMo4 tq q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMo2

* ESTIMATED WIRE LOADS, leave once drawn
Cw1 in vss 15f
Cw2 nb vss 3f
Cw3 nr vss 3f
Cw4 t vss 10f
.ends comparator
