* Chopper: four NMOS switches with half-size dummies on every side
.subckt chopper vss ap an bp bn p1 p1b p2 p2b

* PHASE 1 STRAIGHT
* L = 0.13u: longer NMOS devices leak tens of pA through the gate into the summing node.
* No PMOS half: its junctions in a vdd well leak into the node at slow_1p08V_70C, and the
* NMOS keeps over 0.53 V of gate drive at the highest vcm.
xn1 ap p1 bp vss sg13_lv_nmos w=1u l=0.13u
xn2 an p1 bn vss sg13_lv_nmos w=1u l=0.13u

* PHASE 2 CROSSED
xn3 ap p2 bn vss sg13_lv_nmos w=1u l=0.13u
xn4 an p2 bp vss sg13_lv_nmos w=1u l=0.13u

* DUMMIES
* half size, shorted, on both sides of every switch, driven by the complement phase
* so that each node takes back the channel charge its switch drops at turn-off
xd5 ap p1b ap vss sg13_lv_nmos w=0.5u l=0.13u
xd6 an p1b an vss sg13_lv_nmos w=0.5u l=0.13u
xd7 ap p2b ap vss sg13_lv_nmos w=0.5u l=0.13u
xd8 an p2b an vss sg13_lv_nmos w=0.5u l=0.13u
xd1 bp p1b bp vss sg13_lv_nmos w=0.5u l=0.13u
xd2 bn p1b bn vss sg13_lv_nmos w=0.5u l=0.13u
xd3 bp p2b bp vss sg13_lv_nmos w=0.5u l=0.13u
xd4 bn p2b bn vss sg13_lv_nmos w=0.5u l=0.13u
.ends chopper
