* Chopped first stage: input chopper, PMOS-input folded cascode, output chopper
.subckt chopota vdd vss en sump sumn fop fon s2p s2n ci1 ci1b ci2 ci2b co1 co1b co2 co2b
+ vbp vbcp vbcn vcmfc

* INPUT CHOPPER
xchin vss sump sumn gp gn ci1 ci1b ci2 ci2b chopper

* POWER-DOWN SWITCHES
* one footer cuts every branch; the PMOS sources are off with vbp pulled to vdd
xfoot vssi en vss vss sg13_lv_nmos w=4u l=0.13u

* TAIL
* 5.5 uA at the bias density; long L for CMRR
xtail tail vbp vdd vdd sg13_lv_pmos w=22u l=2u ng=5

* INPUT PAIR
* 5 um2 each in weak inversion, so that Cg with the switches stays under 50 fF
xin1 fp gp tail vdd sg13_lv_pmos w=10u l=0.5u ng=2
xin2 fn gn tail vdd sg13_lv_pmos w=10u l=0.5u ng=2

* NMOS SINKS
* 4.25 uA each, the CMFB mirror ratio of 4.25 from its 1 uA diode; W and L both doubled from
* 8.5u/2u, so the mismatch referred to the input halves at the same Vdsat
xsink1 fp vcmfc vssi vss sg13_lv_nmos w=17u l=4u ng=8
xsink2 fn vcmfc vssi vss sg13_lv_nmos w=17u l=4u ng=8

* NMOS CASCODES
xcn1 fon vbcn fp vss sg13_lv_nmos w=4u l=0.5u
xcn2 fop vbcn fn vss sg13_lv_nmos w=4u l=0.5u

* PMOS SOURCES AND CASCODES
* 1.5 uA each at the bias density
xsrc1 tp1 vbp vdd vdd sg13_lv_pmos w=6u l=2u ng=2
xsrc2 tp2 vbp vdd vdd sg13_lv_pmos w=6u l=2u ng=2
xcp1 fon vbcp tp1 vdd sg13_lv_pmos w=6u l=0.5u ng=2
xcp2 fop vbcp tp2 vdd sg13_lv_pmos w=6u l=0.5u ng=2

* OUTPUT CHOPPER
xchout vss fop fon s2p s2n co1 co1b co2 co2b chopper

.ends chopota
