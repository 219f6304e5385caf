.subckt comparator vdda vddd vss in phi phib phid phidb t vcn vcp vbl

* INPUT NODE CLAMPS
* Unclamped, in runs to a rail and a copy or leg drops out of saturation, and its channel
* charge kicks the shared gate line. Each clamp is a follower on a cascode gate.
XMcl vdda vcn in vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow: off by 0.3 V at the reset level, in above 0.25 V at 40 uA
XMch vss vcp in vdda sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ holds in near the legs' cascode source at 34 uA

* PREAMPLIFIER, IN TO NB
* While phi is low the switch makes XMa a diode that takes the difference current, and
* in settles one VGS above ground, which keeps copy and leg saturated. On release the
* difference current goes on into nb.
XMa nb in vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=4 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ W/L of the dref unit: VGS near 0.95 V at 4 uA, so in resets above 0.85 V; 3.4 um2 for 1.8 mV
XMla nb vbl vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two vbl units, 4 uA; long, so its mismatch moves the reset level little
XMza in phib nb vss sky130_fd_pr__nfet_01v8 W=1 L=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries the switch below 0.85 V; long, its charge mismatch was 0.07 uA of sigma
XMzb in phi nb vdda sky130_fd_pr__pfet_01v8 W=2 L=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries it from 0.9 V up, tens of kohm at ss cold

* MATCHED HALF, INR TO NBR
* The same clamps, preamplifier and switches with no input current, and a capacitor for
* the array's wiring on inr, so switch charge and feedthrough land alike on both halves.
XMclr vdda vcn inr vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMcl
XMchr vss vcp inr vdda sky130_fd_pr__pfet_01v8 W=32 L=0.5 ad=9.28 as=9.28 pd=64.6 ps=64.6 $ as XMch
XMr nbr inr vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=4 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ as XMa
XMlr nbr vbl vdda vdda sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMla
XMzc inr phib nbr vss sky130_fd_pr__nfet_01v8 W=1 L=0.6 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMza
XMzd inr phi nbr vdda sky130_fd_pr__pfet_01v8 W=2 L=0.6 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMzb
XCr inr vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ about 54 fF, the drawn array's wiring on in (49 to 56 fF)

* INPUT PAIR, ON FOR T_INT
* Between phi and phid the pair discharges the precharged on and op by amounts that follow
* nb - nbr, so the latch starts from an imbalance of tens of mV. The long tail device
* limits the pair to a few uA: with nb near 1 V a short one empties both nodes within
* T_int. The pair goes on pushing while the latch regenerates and is cut by on and op
* themselves once either falls, so no sharp edge lands on the latch at phid.
XMia on nb ti vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.6 um2: 6 mV sigma, 0.05 uA at the input
XMib op nbr ti vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMia
XMe3 ti on tk vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens when on falls
XMe4 tk op tj vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens when op falls
XMe2 tj phi vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long: a few uA, on and op fall about 0.5 V in T_int

* LATCH, PRECHARGED WHILE PHI IS LOW, FIRED BY PHID
* The PMOS pair is cut off during T_int, so the input pair alone sets the imbalance.
* Regeneration is kept near 0.5 ns by the long tail and the MOS capacitors: a latch much
* faster than the simulator's 1 ns steps can be resolved the wrong way by the solver.
XMt ts phid vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long: about 10 uA, slows regeneration
XMxa on op ts vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regenerating pair, 0.6 um2 like the input pair
XMxb op on ts vss sky130_fd_pr__nfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMxa
XMh1 th phi vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ header on in reset
XMh2 th phidb vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ and from phid on: off only for T_int
XMya on op th vddd sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ restores the high side, same area as XMxa
XMyb op on th vddd sky130_fd_pr__pfet_01v8 W=2 L=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMya
XMpa on phi vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge, smallest: 12 ns to do it
XMpb op phi vddd vddd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMpa
XMca vss on vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ MOS capacitor, about 8 fF, slows regeneration
XMcb vss op vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XMca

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
