* Miller-compensated second stage, two common-source halves
.subckt ota_out vdd vss en enb s2p s2n outp outn vbp vcmo vref

* POWER-DOWN SWITCHES
xfoot vssi en vss vss sg13_lv_nmos w=4u l=0.13u
* outputs pulled to vss in power-down
xpdp outp enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xpdn outn enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xoff vref enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* COMMON-SOURCE HALVES
* 3 uA each; low W/L raises Vgs so that the first stage output sits inside its cascode window
xcs1 outn s2p vssi vss sg13_lv_nmos w=3u l=4u ng=3
xcs2 outp s2n vssi vss sg13_lv_nmos w=3u l=4u ng=3

* LOADS
* driven by the output CMFB, 3 times its 1 uA diode
xld1 outn vcmo vdd vdd sg13_lv_pmos w=12u l=2u ng=3
xld2 outp vcmo vdd vdd sg13_lv_pmos w=12u l=2u ng=3

* FIRST-STAGE REFERENCE
* replica of a common-source device at 1 uA; cmfb_fc holds the first stage output here
xrs vref vbp vdd vdd sg13_lv_pmos w=4u l=2u
xrep vref vref vssi vss sg13_lv_nmos w=1u l=4u

* MILLER CAPACITORS
* 8.4 pF for a closed-loop corner near 7 kHz at slow_1p08V_70C with a loop factor of 1/101;
* the chopped offset's ripple triangle scales with that corner
xcm1 outn s2p cap_cmim w=75u l=75u
xcm2 outp s2n cap_cmim w=75u l=75u

* WIRE LOADS
* estimated routes at 0.17 fF/um until the stage is drawn
xws2p s2p vss cparasitic c=17f $ 100 um from the output chopper to the Miller capacitor
xws2n s2n vss cparasitic c=17f $ as xws2p
.ends ota_out
