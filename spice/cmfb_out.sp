* Common-mode feedback of the output stage, differential-difference pairs
.subckt cmfb_out vdd vss en enb outp outn vcm vbp vcmo

* POWER-DOWN SWITCHES
xfoot vssi en vss vss sg13_lv_nmos w=2u l=0.13u
* load gate line held high in power-down
xoff vcmo en vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* TAILS
xta ta vbp vdd vdd sg13_lv_pmos w=4u l=2u
xtb tb vbp vdd vdd sg13_lv_pmos w=4u l=2u

* PAIRS
* PMOS inputs cover vcm from 0.38 to 0.8 V
xa1 sense outp ta vdd sg13_lv_pmos w=4u l=1u
xa2 dump vcm ta vdd sg13_lv_pmos w=4u l=1u
xb1 sense outn tb vdd sg13_lv_pmos w=4u l=1u
xb2 dump vcm tb vdd sg13_lv_pmos w=4u l=1u

* LOADS AND FOLD
* sense current falls as the output common mode rises, which raises vcmo and cuts the loads
xds sense sense vssi vss sg13_lv_nmos w=2u l=8u
xdd dump dump vssi vss sg13_lv_nmos w=2u l=8u
xm vcmo sense vssi vss sg13_lv_nmos w=2u l=8u
* 1 uA diode, mirrored three times into each output load
xdp vcmo vcmo vdd vdd sg13_lv_pmos w=4u l=2u
.ends cmfb_out
