* Recording channel: input and feedback capacitors, reset, chopped amplifier, bias and clocks
.subckt channel vdd vss inp inn outp outn chop bias_en rst

* CLOCKS AND BIAS
xclk vdd vss chop bias_en en enb ci1 ci1b ci2 ci2b co1 co1b co2 co2b clkgen
* the feedback inputs of the vcm buffer and of the pseudo-resistor gate servo are tied to their
* outputs here
xbias vdd vss en enb vbp vbcp vbn vbcn vcm vcmb vcmb vpr vpr bias

* INPUT CAPACITORS
xcinp inp sump cin_array
xcinn inn sumn cin_array

* FEEDBACK
* one unit of the input array, so the gain rests on a ratio of 100 equal units
xcfp outn sump cap_cmim w=44.7u l=44.7u
xcfn outp sumn cap_cmim w=44.7u l=44.7u
xprp vdd sump outn vpr pseudores
xprn vdd sumn outp vpr pseudores

* RESET
* Both plates of each Cf go to vcmb, each through its own switch, so Cf is cleared and no
* switch joins an output to a summing node: that path made a divider that closed a fast loop
* around the first stage, whose offset then sat on the summing nodes at release and came out
* a hundred times larger (doc/failures/reset_captured_offset.rst).
* L = 0.13u, since longer NMOS devices leak through the gate into the summing node (xrcp, xrcn);
* the output-side switches are the same device
xrfp outn rst vcmb vss sg13_lv_nmos w=1u l=0.13u $ output side of Cf; 10 kOhm holds it near vcmb
xrfn outp rst vcmb vss sg13_lv_nmos w=1u l=0.13u $ as xrfp
xrcp sump rst vcmb vss sg13_lv_nmos w=1u l=0.13u $ summing-node side of Cf
xrcn sumn rst vcmb vss sg13_lv_nmos w=1u l=0.13u $ as xrcp

* GATE-CURRENT COMPENSATION
* A PMOS with its gate on vss and its well on the node draws gate current out of each summing
* node, against the input pair's gate current into it. Both grow towards fast_1p32V_70C.
xgcp sump vss sump sump sg13_lv_pmos w=0.4u l=0.2u
xgcn sumn vss sumn sumn sg13_lv_pmos w=0.4u l=0.2u

* AMPLIFIER
xota vdd vss en sump sumn fop fon s2p s2n ci1 ci1b ci2 ci2b co1 co1b co2 co2b
+ vbp vbcp vbcn vcmfc chopota
xcmfc vdd vss en enb fop fon vref vbp vcmfc cmfb_fc
xout vdd vss en enb s2p s2n outp outn vbp vcmo vref ota_out
xcmo vdd vss en enb outp outn vcm vbp vcmo cmfb_out

* WIRE LOADS
* estimated routes at 0.17 fF/um (Metal2 and Metal3 with neighbours), until the channel is drawn
xwsp sump vss cparasitic c=100f $ 600 um from the core across the input array
xwsn sumn vss cparasitic c=100f $ as xwsp
xwop outp vss cparasitic c=50f $ 300 um to the feedback capacitor and reset switches
xwon outn vss cparasitic c=50f $ as xwop
xwi1 ci1 vss cparasitic c=17f $ 100 um from the clock generator to the input chopper
xwi1b ci1b vss cparasitic c=17f $ as xwi1
xwi2 ci2 vss cparasitic c=17f $ as xwi1
xwi2b ci2b vss cparasitic c=17f $ as xwi1
xwo1 co1 vss cparasitic c=17f $ 100 um to the output chopper
xwo1b co1b vss cparasitic c=17f $ as xwo1
xwo2 co2 vss cparasitic c=17f $ as xwo1
xwo2b co2b vss cparasitic c=17f $ as xwo1
.ends channel
