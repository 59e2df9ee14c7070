* Recording channel: input and feedback capacitors, reset, chopped amplifier, bias and clocks
.subckt channel vdd vss inp inn outp outn chop bias_en rst

* CLOCKS AND BIAS
xclk vdd vss chop bias_en en enb ci1 ci1b ci2 ci2b co1 co1b co2 co2b clkgen
xbias vdd vss en enb vbp vbcp vbn vbcn vcm vcmb bias

* INPUT CAPACITORS
xcinp inp sump cin_array
xcinn inn sumn cin_array

* FEEDBACK
* one unit of the input array, so the gain rests on a ratio of 100 equal units
xcfp outn sump cap_cmim w=11.5u l=11.5u
xcfn outp sumn cap_cmim w=11.5u l=11.5u
xprp vdd sump outn pseudores
xprn vdd sumn outp pseudores

* RESET
* L = 0.5u for overdrive at vcm 0.38 V; small W keeps the charge dropped at release small
xrfp sump rst outn vss sg13_lv_nmos w=1u l=0.5u
xrfn sumn rst outp vss sg13_lv_nmos w=1u l=0.5u
xrcp sump rst vcmb vss sg13_lv_nmos w=1u l=0.5u
xrcn sumn rst vcmb vss sg13_lv_nmos w=1u l=0.5u

* AMPLIFIER
xota vdd vss en enb sump sumn fop fon s2p s2n ci1 ci1b ci2 ci2b co1 co1b co2 co2b
+ vbp vbcp vbcn vcmfc chopota
xcmfc vdd vss en enb fop fon vref vbp vcmfc cmfb_fc
xout vdd vss en enb s2p s2n outp outn vbp vcmo vref ota_out
xcmo vdd vss en enb outp outn vcm vbp vcmo cmfb_out
.ends channel
