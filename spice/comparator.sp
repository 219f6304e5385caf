.subckt comparator vdda vddd vss in phi phib phid phidb t vcl vch vbl

* INPUT NODE CLAMPS
* Followers on two lines from ref_bias that sit under and over the reset level, so after
* a large difference current in starts the next reset within about 0.3 V of it.
* With the clamps on the cascode gates in fell to 0.34 V and rose to 1.42 V, the legs and
* copies left saturation, and the next trip moved by up to 2.5 uA.
XMcl vdda vcl in vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the vcl replica: 2 uA knee 0.2 V under the reset level; long, so its leak there matches
XMch vss vch in vdda sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as the vch replica: 2 uA knee 0.2 V over the reset level; long, so its leak there matches

* PREAMPLIFIER, IN TO NB
* While phi is low the switch makes XMa a diode that takes the difference current, and in
* settles one VGS above ground, which keeps copy and leg saturated. On release the
* difference current goes on into nb. XMzo and XMzq close the loop again once the latch
* has decided, so in drifts only during T_int.
XMa nb in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ in resets at 0.9 to 0.95 V; small gate, in settles in a few ns
XMla nb vbl vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ four vbl units, 8 uA: gm for the reset; long, so its mismatch moves the level little
XMza in phib nb vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the switch below 0.85 V
XMzb in phi nb vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries it from 0.9 V up, hundreds of kohm at ss cold, which the loop tolerates
XMzo in on nb vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on only once on has fallen
XMzq in op nb vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMzo for op

* MATCHED HALF, INR TO NBR
* The same clamps, preamplifier and switches with no input current, and a capacitor for the
* array's wiring on inr, so switch charge and feedthrough land alike on both halves.
XMclr vdda vcl inr vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMcl
XMchr vss vch inr vdda sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMch
XMr nbr inr vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMa
XMlr nbr vbl vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=4 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMla
XMzc inr phib nbr vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMza
XMzd inr phi nbr vdda sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMzb
XMzr inr on nbr vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMzo
XMzs inr op nbr vdda sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMzq
XCr inr vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ about 54 fF, the drawn array's wiring on in (49 to 56 fF)

* INPUT PAIR, ON FOR T_INT
* Between phi and phid the pair discharges the precharged on and op by amounts that follow
* nb - nbr, so the latch starts from an imbalance of tens of mV. The long tail device keeps
* both nodes from emptying within T_int. The pair goes on pushing while the latch
* regenerates and is cut by on and op themselves once either falls, so no sharp edge lands
* on the latch at phid and no current flows after the decision.
XMia on nb ti vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 um2; larger, its gate slows nb more than it gains in offset
XMib op nbr ti vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMia
XMe3 ti on tk vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens when on falls
XMe4 tk op tj vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens when op falls
XMe2 tj phi vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long: about 10 uA, on and op fall 0.3 to 0.5 V in T_int

* LATCH, PRECHARGED WHILE PHI IS LOW, FIRED BY PHID
* The PMOS pair is cut off during T_int, so the input pair alone sets the imbalance.
* Regeneration is spread over 1 to 2 ns by the very long tail, the long headers and the MOS
* capacitors. A latch regenerating in 0.5 ns or less was resolved the wrong way in some
* conversions at ngspice's default tolerance, and lost single output bits in the ramp.
XMt ts phid vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ very long: about 5 uA, regeneration over 1 to 2 ns, several solver steps
XMxa on op ts vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regenerating pair, 0.6 um2 like the input pair
XMxb op on ts vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMxa
XMh1 th phi vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ header on in reset; long, so the high side is restored no faster than the tail pulls
XMh2 th phidb vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ and from phid on: off only for T_int; long as XMh1
XMya on op th vddd sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the high side, same area as XMxa
XMyb op on th vddd sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMya
XMpa on phi vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge, smallest: 12 ns to do it
XMpb op phi vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMpa
XMca vss on vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ MOS capacitor, about 35 fF, slows regeneration
XMcb vss op vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMca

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
Cw1r inr vss 15f
Cw2 nb vss 3f
Cw3 nbr vss 3f
Cw4 t vss 10f
.ends comparator
