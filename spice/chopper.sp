* Chopper: four transmission gates with half-size dummies on every side
.subckt chopper vdd vss ap an bp bn p1 p1b p2 p2b

* PHASE 1 STRAIGHT
* NMOS at L = 0.5u for Vt near 0.3 V at vcm 0.38 V; narrow, since it adds to Cg
xn1 ap p1 bp vss sg13_lv_nmos w=0.6u l=0.5u
* small PMOS helps only at the high-vcm corners
xp1 ap p1b bp vdd sg13_lv_pmos w=0.4u l=0.13u
xn2 an p1 bn vss sg13_lv_nmos w=0.6u l=0.5u
xp2 an p1b bn vdd sg13_lv_pmos w=0.4u l=0.13u

* PHASE 2 CROSSED
xn3 ap p2 bn vss sg13_lv_nmos w=0.6u l=0.5u
xp3 ap p2b bn vdd sg13_lv_pmos w=0.4u l=0.13u
xn4 an p2 bp vss sg13_lv_nmos w=0.6u l=0.5u
xp4 an p2b bp vdd sg13_lv_pmos w=0.4u l=0.13u

* DUMMIES
* half size, shorted, on both sides of every gate, driven by the complement phase
* so that each node takes back the channel charge its switch drops at turn-off
xdn5 ap p1b ap vss sg13_lv_nmos w=0.3u l=0.5u
xdp5 ap p1 ap vdd sg13_lv_pmos w=0.2u l=0.13u
xdn6 an p1b an vss sg13_lv_nmos w=0.3u l=0.5u
xdp6 an p1 an vdd sg13_lv_pmos w=0.2u l=0.13u
xdn7 ap p2b ap vss sg13_lv_nmos w=0.3u l=0.5u
xdp7 ap p2 ap vdd sg13_lv_pmos w=0.2u l=0.13u
xdn8 an p2b an vss sg13_lv_nmos w=0.3u l=0.5u
xdp8 an p2 an vdd sg13_lv_pmos w=0.2u l=0.13u
xdn1 bp p1b bp vss sg13_lv_nmos w=0.3u l=0.5u
xdp1 bp p1 bp vdd sg13_lv_pmos w=0.2u l=0.13u
xdn2 bn p1b bn vss sg13_lv_nmos w=0.3u l=0.5u
xdp2 bn p1 bn vdd sg13_lv_pmos w=0.2u l=0.13u
xdn3 bp p2b bp vss sg13_lv_nmos w=0.3u l=0.5u
xdp3 bp p2 bp vdd sg13_lv_pmos w=0.2u l=0.13u
xdn4 bn p2b bn vss sg13_lv_nmos w=0.3u l=0.5u
xdp4 bn p2 bn vdd sg13_lv_pmos w=0.2u l=0.13u
.ends chopper
